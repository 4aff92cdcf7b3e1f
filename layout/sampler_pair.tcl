set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir
drc off
snap internal

# SAMPLER GEOMETRY
set half_width 14.0                         ;# sampler cell runs from -half_width to +half_width
set track_pitch 0.66
set channel_margin 0.7                      ;# row diffusion edge to the nearest track

# ROWS, TOP TO BOTTOM
# One sampler is drawn once as the cell "sampler" and placed twice, R on the left and F mirrored on the right.
# Each row holds one kind of device. A row sends its source/drain stubs (metal2) into the channel on one side
# and its gate stubs into the channel on the other, where metal3 tracks run across and metal4 columns join a
# net's tracks in different channels.
# Device: {kind w x gate source drain ?orient?}, kind n (nfet), l (nfet_01v8_lvt) or p (pfet); orient L puts
# the source on the left, R on the right (default L left of the axis and R right of it, so the halves mirror).
# Trim capacitor group: {cap 0.44 x gate channel nf}. Tap strip: {tap n|p x1 x2 net {stub xs}}.
# Row: {name sd_side devices}; sd_side up sends source/drain stubs to the channel above, gates below.

# Substrate tap along the top edge
set rows {}
lappend rows [list top_tap down [list {tap p -13.6 13.6 vss {-13.22 -8.72 -4.72 -1.22 1.22 4.72 8.72 13.22}}]]

# Trim decode NMOS: NOR pull-downs of cn (left) and cp (right), the five input inverters in the middle.
# Gates line up with the PMOS row below, so both rows share one gate channel.
lappend rows [list decode_n up {
    {n 0.42 -13 mn3 vss cn3} {n 0.42 -11 sn vss cn3}
    {n 0.42 -8.5 mn2 vss cn2} {n 0.42 -7.5 sn vss cn2}
    {n 0.42 -6.5 mn1 vss cn1} {n 0.42 -5.5 sn vss cn1}
    {n 0.42 -4.5 mn0 vss cn0} {n 0.42 -3.5 sn vss cn0}
    {n 0.42 -2 t0 vss mn0 L} {n 0.42 -1 t1 vss mn1 L} {n 0.42 0 t4 vss sn R}
    {n 0.42 1 t2 vss mn2} {n 0.42 2 t3 vss mn3}
    {n 0.42 3.5 t4 vss cp0} {n 0.42 4.5 mn0 vss cp0}
    {n 0.42 5.5 t4 vss cp1} {n 0.42 6.5 mn1 vss cp1}
    {n 0.42 7.5 t4 vss cp2} {n 0.42 8.5 mn2 vss cp2}
    {n 0.42 11 t4 vss cp3} {n 0.42 13 mn3 vss cp3}
}]

# Trim decode PMOS: series pull-ups (the 4.8 um pair of bit 3 as two parallel 2.4 um halves) and inverters
lappend rows [list decode_p down {
    {p 2.4 -13 mn3 xdn3 cn3 R} {p 2.4 -12 mn3 xdn3 cn3 R} {p 2.4 -11 sn vdd xdn3 R} {p 2.4 -10 sn vdd xdn3 R}
    {p 2.4 -8.5 mn2 xdn2 cn2 R} {p 2.4 -7.5 sn vdd xdn2 R}
    {p 1.2 -6.5 mn1 xdn1 cn1 R} {p 1.2 -5.5 sn vdd xdn1 R}
    {p 0.84 -4.5 mn0 xdn0 cn0 R} {p 0.84 -3.5 sn vdd xdn0 R}
    {p 0.84 -2 t0 vdd mn0} {p 0.84 -1 t1 vdd mn1} {p 0.84 0 t4 vdd sn R}
    {p 0.84 1 t2 vdd mn2} {p 0.84 2 t3 vdd mn3}
    {p 0.84 3.5 t4 vdd xdp0 L} {p 0.84 4.5 mn0 xdp0 cp0 L}
    {p 1.2 5.5 t4 vdd xdp1 L} {p 1.2 6.5 mn1 xdp1 cp1 L}
    {p 2.4 7.5 t4 vdd xdp2 L} {p 2.4 8.5 mn2 xdp2 cp2 L}
    {p 2.4 10 t4 vdd xdp3 L} {p 2.4 11 t4 vdd xdp3 L} {p 2.4 12 mn3 xdp3 cp3 L} {p 2.4 13 mn3 xdp3 cp3 L}
}]

# Trim capacitors: binary groups of the 0.44 x 0.15 unit, d1 groups mirrored onto d2 groups about the axis,
# so each code loads both integrating nodes with the same shape. Each group is placed so that its gate tap
# (the finger nearest the axis) lands on a whole micron, half a pitch from the input gates below it.
set caps {}
foreach {bit nf gate_x} {0 1 1.0 1 2 3.0 2 4 5.0 3 8 7.9} {
    set centre [expr {$gate_x + ($nf - 1) / 2.0 * 0.48}]
    lappend caps [list cap 0.44 [expr {-$centre}] d1 cn$bit $nf]
    lappend caps [list cap 0.44 $centre d2 cp$bit $nf]
}
lappend rows [list trim_caps up $caps]

# Input pair, 4 fingers each, ABBA ABBA about the axis, oriented so that every drain strip faces a drain or
# its own source and never the other side's tail. The charge-cancelling halves (3.6 um) repeat in the same
# order on both sides, so each end dummy (all vdd) faces d1 on one side and d2 on the other; their centroids
# sit 0.5 um either side of the axis. Well taps fill the row ends.
lappend rows [list input down {
    {p 4 -6.5 vdd vdd vdd} {p 3.6 -5.5 inn d1 d1} {p 3.6 -4.5 inp d2 d2}
    {p 4 -3.5 inp tail d1 R} {p 4 -2.5 inn tail d2 L} {p 4 -1.5 inn tail d2 R} {p 4 -0.5 inp tail d1 L}
    {p 4 0.5 inp tail d1 R} {p 4 1.5 inn tail d2 L} {p 4 2.5 inn tail d2 R} {p 4 3.5 inp tail d1 L}
    {p 3.6 4.5 inn d1 d1} {p 3.6 5.5 inp d2 d2} {p 4 6.5 vdd vdd vdd}
    {tap n -12.8 -7.6 vdd {-12 -10.4}} {tap n 7.6 12.8 vdd {10.4 12}}
}]

# Tail switch, four 2.75 um fingers, two beyond each end of the input pair. Under the pair its stubs would meet
# those of the drains, and d1 or d2 would have to pass the tail track on one side only.
lappend rows [list tail up {
    {tap n -12.8 -10.2 vdd {-12 -11}} {p 2.75 -9 ck vdd tail L} {p 2.75 -8 ck vdd tail R}
    {p 2.75 8 ck vdd tail L} {p 2.75 9 ck vdd tail R} {tap n 10.2 12.8 vdd {11 12}}
}]

# Cross-coupled PMOS, each as two 2.5 um halves on its own side, and the PMOS of the output stage, side 1
# (o1, a1, b1, q) on the left and side 2 on the right. o1 and o2 then see mirror images of each other's
# wiring: a few tenths of a femtofarad more on one latch node shift the threshold by millivolts.
lappend rows [list latch_p up {
    {tap n -12.8 -9.4 vdd {-12 -10}}
    {p 3 -8.5 a2 vdd q} {p 1 -7.5 qb xs1 q R} {p 1 -6.5 b1 vdd xs1} {p 2.5 -5.5 a1 vdd b1} {p 1.4 -4.5 o1 vdd a1}
    {p 2.5 -2 o2 d1 o1 R} {p 2.5 -1 o2 d1 o1 L} {p 2.5 1 o1 d2 o2 R} {p 2.5 2 o1 d2 o2 L}
    {p 1.4 4.5 o2 vdd a2} {p 2.5 5.5 a2 vdd b2} {p 1 6.5 b2 vdd xs2} {p 1 7.5 q xs2 qb L} {p 3 8.5 a1 vdd qb}
    {tap n 9.4 12.8 vdd {10 12}}
}]

# Reset switches, equaliser and lvt cross-coupled NMOS in the middle, NMOS of the output stage outside.
# The middle devices sit half a pitch off the PMOS above so that gate stubs from both rows never meet.
lappend rows [list latch_n down {
    {tap p -12.8 -8.6 vss {-12 -10 -9.2}}
    {n 0.42 -7.5 qb vss q} {n 1.5 -6.5 b1 vss q} {n 0.5 -5.5 a1 vss b1} {n 2 -4.5 o1 vss a1}
    {n 1 -3.5 ck vss d1 R} {n 0.6 -2.5 ck vss o1} {l 1 -1.5 o2 vss o1} {n 0.5 0 ck o1 o2 L}
    {l 1 1.5 o1 vss o2} {n 0.6 2.5 ck vss o2} {n 1 3.5 ck vss d2 L}
    {n 2 4.5 o2 vss a2} {n 0.5 5.5 a2 vss b2} {n 1.5 6.5 b2 vss qb} {n 0.42 7.5 q vss qb}
    {tap p 8.6 12.8 vss {9.2 10 12}}
}]

# CHANNELS
# Tracks and columns are chosen here by hand; the checks further down stop the script on any two nets that
# come too close.
# One per row boundary, named by the row below it (the last one is below the bottom row). Track rows are
# listed bottom to top, nets in one track row must not overlap. The rows of d1 and d2, and of o1 and o2, have
# the same neighbours on both sides, the clock row lies below the latch gates so that its stubs cross no latch
# node, and vdd separates inp and inn from d1 and d2.
set channels [dict create \
    decode_n {{cn3 cn2 cn1 cn0 mn1 mn3 cp0 cp1 cp2 cp3} {mn0 sn mn2} {vss}} \
    decode_p {{mn3} {mn2} {mn1} {mn0} {sn t4} {t0 t2} {t1 t3}} \
    trim_caps {{cn3 cp3} {cn2 cp2} {cn1 cp1} {cn0 cp0} {mn1 mn3 xdn3 xdn1 xdp1 xdp3} {mn0 sn mn2 xdn2 xdn0 xdp0 xdp2} {vdd}} \
    input {{inp} {inn} {vdd} {d1 d2}} \
    tail {{tail} {} {d1} {d2} {} {vdd}} \
    latch_p {{o1 o2} {d1 d2} {a1 xs1 a2 xs2} {b1 q b2 qb} {vdd} {ck}} \
    latch_n {{ck} {a1} {o1} {o2} {a2} {b1 b2} {q} {qb}} \
    bottom {{vss} {q qb} {b1 b2} {a1 a2} {d1 d2} {} {o1} {o2}} \
]

# Metal4 columns: net -> x of each column. A column runs through every channel where its net has a track.
set columns [dict create \
    cn3 -11.85 cn2 -7.8 cn1 -5.8 cn0 -3.8 cp0 3.8 cp1 5.8 cp2 7.8 cp3 11.85 \
    mn0 -2.275 mn1 -0.325 sn -0.975 mn2 1.625 mn3 2.275 \
    t0 -2.925 t1 -1.625 t4 0.325 t3 0.975 t2 2.925 \
    d1 -3.36 d2 3.36 o1 -2.6 o2 2.6 a1 -4.6 a2 4.6 b1 -5.7 b2 5.7 q -6.8 qb 6.8 \
    ck {-0.9 0.9} vdd {-12.95 12.95} vss {-13.6 13.6} \
]

# Track ends beyond the stubs: inp and inn run the same length under d1 and d2
set track_extents [dict create inp -8.3 inn -8.3]

# Stubs that run on past their track, so that both nets of a pair whose tracks sit one row apart have stubs
# of the same length beside the same neighbours (channel net -> extra um)
set overshoot [dict create {tail d2} 0.66 {bottom o2} 0.66]

# Nets that leave the sampler: top or bottom edge on their columns, inner (+x) edge on a track
set exits [dict create t0 top t1 top t2 top t3 top t4 top ck bottom q bottom]
set inner_exits [dict create inp input inn input vdd tail vss bottom]

# CHANNEL TRACK ROWS
# Checks the tables before anything is drawn.
foreach row $rows { lappend row_names [lindex $row 0] }
dict for {channel track_rows} $channels {
    if {$channel ni $row_names && $channel ne "bottom"} { error "channel $channel names no row" }
    set seen {}
    foreach track_row $track_rows {
        foreach net $track_row {
            if {$net in $seen} { error "net $net twice in channel $channel" }
            lappend seen $net
        }
    }
}

proc track_index {channel net} {
    set index 0
    foreach track_row [dict get $::channels $channel] {
        if {$net in $track_row} { return $index }
        incr index
    }
    error "net $net has no track in channel $channel"
}

# VERTICAL POSITIONS
# Rows go down from the top edge at y = 0. A channel of n track rows is n - 1 pitches plus a margin each side.
proc row_height {devices} {
    set height 0.0
    foreach device $devices {
        set w [expr {[lindex $device 0] eq "tap" ? 0.41 : [lindex $device 1]}]
        if {$w > $height} { set height $w }
    }
    return $height
}
proc channel_height {channel} {
    set count [llength [dict get $::channels $channel]]
    return [expr {2 * $::channel_margin + max(0, $count - 1) * $::track_pitch}]
}

set previous_bottom {}
foreach row $rows {
    lassign $row name side devices
    set height [row_height $devices]
    if {$previous_bottom eq ""} {
        set centre [expr {-0.5 - $height / 2.0}]
    } else {
        set channel_bottom [expr {$previous_bottom - [channel_height $name]}]
        dict set channel_base $name $channel_bottom
        set centre [expr {$channel_bottom - $height / 2.0}]
    }
    dict set row_centre $name $centre
    dict set row_height_of $name $height
    set previous_bottom [expr {$centre - $height / 2.0}]
}
set bottom_edge [expr {$previous_bottom - [channel_height bottom]}]
dict set channel_base bottom $bottom_edge

proc track_y {channel net} {
    return [expr {[dict get $::channel_base $channel] + $::channel_margin + [track_index $channel $net] * $::track_pitch}]
}

# The channel a row sends its stubs to, on either side
proc channel_above {name} { return $name }
proc channel_below {name} {
    set index [lsearch $::row_names $name]
    set next [lindex $::row_names [expr {$index + 1}]]
    return [expr {$next eq "" ? "bottom" : $next}]
}

# DRAWING PRIMITIVES
proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}
proc centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Generator cells, one per kind and size, drawn by the kit's sky130::*_draw procedures
set device_cells [dict create]
proc device_cell {kind w nf} {
    set key "$kind $w $nf"
    if {[dict exists $::device_cells $key]} { return [dict get $::device_cells $key] }
    set model [dict get {n sky130_fd_pr__nfet_01v8 l sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8 cap sky130_fd_pr__pfet_01v8} $kind]
    # Named by size: the generator's own cell names are a short hash of the values that can repeat
    set made "${model}_w[string map {. p} $w]_nf$nf"
    set parameters [magic::gencell_defaults $model sky130 [dict create w $w l 0.15 nf $nf guard 0]]
    cellname create $made
    pushstack $made
    sky130::${model}_draw $parameters
    property library sky130
    property gencell $model
    property parameters $parameters
    popstack
    dict set ::device_cells $key $made
    return $made
}

# Stubs are collected first and drawn once the channels are known
set stubs {}
proc stub {x y_via direction net channel kind} {
    lappend ::stubs [list $x $y_via $direction $net $channel $kind]
    dict lappend ::points [list $channel $net] $x
}

# Substrate or well tap strip with its metal1 rail. Contacts and mcon alternate along the strip so that no
# two contact types share the local-interconnect plane.
proc tap_strip {type x1 x2 y} {
    set diffusion [expr {$type eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$type eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.145}] [expr {$x2 - 0.1}] [expr {$y + 0.145}]
    for {set x [expr {$x1 + 0.12}]} {$x + 0.17 <= $x2 - 0.12} {set x [expr {$x + 1.2}]} {
        rect $contact $x [expr {$y - 0.085}] [expr {min($x + 0.6, $x2 - 0.12)}] [expr {$y + 0.085}]
        set mcon_start [expr {$x + 0.8}]
        if {$mcon_start + 0.17 <= $x2 - 0.2} {
            rect mcon $mcon_start [expr {$y - 0.085}] [expr {min($mcon_start + 0.2, $x2 - 0.2)}] [expr {$y + 0.085}]
        }
    }
}

# DRAW ONE SAMPLER
load sampler
foreach row $rows {
    lassign $row name side devices
    set centre [dict get $row_centre $name]
    set sd_channel [expr {$side eq "up" ? [channel_above $name] : [channel_below $name]}]
    set gate_channel [expr {$side eq "up" ? [channel_below $name] : [channel_above $name]}]
    set sd_sign [expr {$side eq "up" ? 1 : -1}]
    foreach device $devices {
        set kind [lindex $device 0]
        if {$kind eq "tap"} {
            lassign $device kind type x1 x2 net xs
            tap_strip $type $x1 $x2 $centre
            foreach x $xs { stub $x $centre $side $net $sd_channel tap }
            continue
        }
        if {$kind eq "cap"} {
            lassign $device kind w x gate channel_net nf
            set cell [device_cell cap $w $nf]
            # left groups are mirrored so the gate tap faces the axis on both sides
            if {$x < 0} {
                getcell $cell h child 0 0 parent [grid $x]um [grid $centre]um
            } else {
                getcell $cell child 0 0 parent [grid $x]um [grid $centre]um
            }
            set y_via [expr {$centre + $sd_sign * ($w / 2.0 - 0.16)}]
            if {$nf == 1} {
                set strips [list [expr {$x - 0.22}] [expr {$x + 0.22}]]
                set gate_x $x
            } else {
                set strips {}
                for {set j 0} {$j <= $nf} {incr j} { lappend strips [expr {$x + ($j - $nf / 2.0) * 0.48}] }
                set first [expr {$x - ($nf - 1) / 2.0 * 0.48}]
                set last [expr {$x + ($nf - 1) / 2.0 * 0.48}]
                set gate_x [expr {$x < 0 ? $last : $first}]
                # alternate fingers are contacted at the top and the bottom: strap both rows and join them
                # outside the diffusion, on the side away from the axis
                set outer [expr {$x < 0 ? [lindex $strips 0] - 0.345 : [lindex $strips end] + 0.345}]
                set top [expr {$centre + $w / 2.0 + 0.32}]
                set bottom [expr {$centre - $w / 2.0 - 0.32}]
                foreach y [list $top $bottom] {
                    rect locali [expr {min($first, $outer) - 0.085}] [expr {$y - 0.085}] [expr {max($last, $outer) + 0.085}] [expr {$y + 0.085}]
                }
                rect locali [expr {$outer - 0.085}] [expr {$bottom - 0.085}] [expr {$outer + 0.085}] [expr {$top + 0.085}]
            }
            foreach strip $strips { stub $strip $y_via $side $channel_net $sd_channel sd }
            for {set j 0} {$j < $nf} {incr j} {
                set finger [expr {$x + ($j - ($nf - 1) / 2.0) * 0.48}]
                set sign [expr {$nf == 1 ? 1 : (($j % 2 == 0) == ($x > 0) ? -1 : 1)}]
                centred metal1 $finger [expr {$centre + $sign * ($w / 2.0 + 0.32)}] 0.16 0.13
                if {$nf == 1} { centred metal1 $finger [expr {$centre - ($w / 2.0 + 0.32)}] 0.16 0.13 }
            }
            set y_gate [expr {$centre - $sd_sign * ($w / 2.0 + 0.32)}]
            stub $gate_x $y_gate [expr {$side eq "up" ? "down" : "up"}] $gate $gate_channel gate
            continue
        }
        lassign $device kind w x gate source drain orient
        if {$orient eq ""} { set orient [expr {$x > 0 ? "R" : "L"}] }
        set cell [device_cell $kind $w 1]
        getcell $cell child 0 0 parent [grid $x]um [grid $centre]um
        set source_x [expr {$orient eq "L" ? $x - 0.22 : $x + 0.22}]
        set drain_x [expr {$orient eq "L" ? $x + 0.22 : $x - 0.22}]
        set y_via [expr {$centre + $sd_sign * ($w / 2.0 - 0.16)}]
        stub $source_x $y_via $side $source $sd_channel sd
        stub $drain_x $y_via $side $drain $sd_channel sd
        set pad [expr {$kind eq "p" ? 0.32 : 0.275}]
        # the generator's gate pads alone are under the metal1 minimum area
        foreach sign {1 -1} { centred metal1 $x [expr {$centre + $sign * ($w / 2.0 + $pad)}] 0.16 0.13 }
        set y_gate [expr {$centre - $sd_sign * ($w / 2.0 + $pad)}]
        stub $x $y_gate [expr {$side eq "up" ? "down" : "up"}] $gate $gate_channel gate
    }
}

# NET SPANS
# Channels of every net, top to bottom, and the x extent of each track segment
set column_nets [dict keys $columns]
dict for {key xs} $points {
    lassign $key channel net
    dict lappend channels_of $net $channel
}
foreach net $column_nets {
    if {![dict exists $channels_of $net]} { error "column net $net has no stubs" }
}
set segments {}
dict for {key xs} $points {
    lassign $key channel net
    if {1} {
        set all $xs
        if {[dict exists $columns $net]} { lappend all {*}[dict get $columns $net] }
        if {[dict exists $track_extents $net]} { lappend all {*}[dict get $track_extents $net] }
        set x1 [expr {[tcl::mathfunc::min {*}$all] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
        if {[dict exists $inner_exits $net] && [dict get $inner_exits $net] eq $channel} { set x2 $half_width }
        if {$x2 - $x1 < 0.72} {
            set grow [expr {(0.72 - ($x2 - $x1)) / 2.0}]
            set x1 [expr {$x1 - $grow}]
            set x2 [expr {$x2 + $grow}]
        }
        lappend segments [list $channel [track_index $channel $net] $net $x1 $x2 [track_y $channel $net]]
    }
}

# Metal4 columns: from the net's highest track to its lowest, or on to the edge it leaves by
set column_list {}
dict for {net xs} $columns {
    set ys {}
    foreach channel [dict get $channels_of $net] { lappend ys [track_y $channel $net] }
    set y_top [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    set y_bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
    if {[dict exists $exits $net]} {
        if {[dict get $exits $net] eq "top"} { set y_top 0.0 } else { set y_bottom $bottom_edge }
    }
    foreach x $xs { lappend column_list [list $net $x $y_bottom $y_top $ys] }
}

# CHECKS
# Stub extents in y, pads included
proc stub_span {stub} {
    lassign $stub x y_via direction net channel kind
    set y_track [track_y $channel $net]
    set extra 0.0
    if {[dict exists $::overshoot [list $channel $net]]} { set extra [dict get $::overshoot [list $channel $net]] }
    if {$direction eq "up"} {
        return [list [expr {$y_via - 0.16}] [expr {$y_track + 0.185 + $extra}]]
    }
    return [list [expr {$y_track - 0.185 - $extra}] [expr {$y_via + 0.16}]]
}
set problems {}
set count [llength $stubs]
for {set i 0} {$i < $count} {incr i} {
    set a [lindex $stubs $i]
    lassign [stub_span $a] a1 a2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        set b [lindex $stubs $j]
        set dx [expr {abs([lindex $a 0] - [lindex $b 0])}]
        if {$dx >= 0.42 || ([lindex $a 3] eq [lindex $b 3] && $dx < 0.01)} continue
        lassign [stub_span $b] b1 b2
        if {$a1 < $b2 + 0.14 && $b1 < $a2 + 0.14} {
            lappend problems "metal2: [lindex $a 3] at [lindex $a 0] and [lindex $b 3] at [lindex $b 0] in [lindex $a 4]"
        }
    }
}
foreach a $segments {
    foreach b $segments {
        if {[lindex $a 2] eq [lindex $b 2] || [lindex $a 0] ne [lindex $b 0] || [lindex $a 1] != [lindex $b 1]} continue
        if {[lindex $a 3] < [lindex $b 4] + 0.3 && [lindex $b 3] < [lindex $a 4] + 0.3 && [lindex $a 2] < [lindex $b 2]} {
            lappend problems "metal3: [lindex $a 2] and [lindex $b 2] in [lindex $a 0] row [lindex $a 1]"
        }
    }
}
foreach column $column_list {
    lassign $column net x
    dict for {key xs} $points {
        lassign $key channel stub_net
        if {$stub_net ne $net} continue
        foreach stub_x $xs {
            if {abs($stub_x - $x) < 0.31} { lappend problems "via3 of $net at $x on via2 at $stub_x in $channel" }
        }
    }
    foreach other $column_list {
        lassign $other other_net other_x other_bottom other_top
        if {$other_net eq $net || $net > $other_net} continue
        if {abs($other_x - $x) < 0.64 && [lindex $column 2] < $other_top + 0.3 && $other_bottom < [lindex $column 3] + 0.3} {
            lappend problems "metal4: $net at $x and $other_net at $other_x"
        }
    }
}
if {[llength $problems]} {
    puts stderr [join $problems \n]
    error "[llength $problems] wiring conflicts"
}

# WIRES
foreach stub $stubs {
    lassign $stub x y_via direction net channel kind
    set y_track [track_y $channel $net]
    lassign [stub_span $stub] y1 y2
    if {$kind eq "gate"} {
        centred metal1 $x $y_via 0.16 0.13
    } elseif {$kind eq "sd"} {
        centred metal1 $x $y_via 0.13 0.16
    }
    centred via1 $x $y_via 0.13 0.13
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    centred metal2 $x $y_track 0.14 0.185
    centred via2 $x $y_track 0.14 0.14
}
foreach segment $segments {
    lassign $segment channel index net x1 x2 y
    rect metal3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    box [grid [expr {$x1 + 0.03}]]um [grid $y]um [grid [expr {$x1 + 0.03}]]um [grid $y]um
    label $net c metal3
}
foreach column $column_list {
    lassign $column net x y_bottom y_top ys
    rect metal4 [expr {$x - 0.165}] $y_bottom [expr {$x + 0.165}] $y_top
    foreach y $ys { centred via3 $x $y 0.16 0.16 }
}

# N-well over the five PMOS rows
set well_top [expr {[dict get $row_centre decode_p] + [dict get $row_height_of decode_p] / 2.0 + 0.6}]
set well_bottom [expr {[dict get $row_centre latch_p] - [dict get $row_height_of latch_p] / 2.0 - 0.6}]
rect nwell [expr {-$half_width + 0.2}] $well_bottom [expr {$half_width - 0.2}] $well_top

# TOP CELL
# R on the left, F mirrored on the right, 1 um apart. Inputs and supplies cross the gap on metal3, so both
# samplers see the same input wiring; ck and ckb leave at mirrored places on the same layer.
set gap 1.0
set offset [expr {$half_width + $gap / 2.0}]
load sampler_pair
getcell sampler child 0 0 parent -[grid $offset]um 0um
getcell sampler h child 0 0 parent [grid $offset]um 0um

proc global_x {side x} {
    return [expr {$side eq "r" ? $x - $::offset : $::offset - $x}]
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# N-well bridge, so the two samplers share one well
rect nwell [global_x r [expr {$half_width - 0.4}]] $well_bottom [global_x f [expr {$half_width - 0.4}]] $well_top

dict for {net channel} $inner_exits {
    set y [track_y $channel $net]
    pin $net metal3 [expr {-$gap / 2.0 - 0.3}] [expr {$y - 0.17}] [expr {$gap / 2.0 + 0.3}] [expr {$y + 0.17}]
}
foreach side {r f} clock {ckb ck} {
    set xs [lmap x [dict get $columns ck] {global_x $side $x}]
    foreach x $xs { rect metal4 [expr {$x - 0.165}] [expr {$bottom_edge - 1.0}] [expr {$x + 0.165}] $bottom_edge }
    pin $clock metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.165}] [expr {$bottom_edge - 1.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.165}] [expr {$bottom_edge - 0.6}]
    set x [global_x $side [dict get $columns q]]
    pin q$side metal4 [expr {$x - 0.165}] [expr {$bottom_edge - 1.0}] [expr {$x + 0.165}] $bottom_edge
    foreach bit {0 1 2 3 4} {
        set x [global_x $side [dict get $columns t$bit]]
        pin trim_$side$bit metal4 [expr {$x - 0.165}] 0 [expr {$x + 0.165}] 1.0
    }
}

# Port order of the schematic
set index 0
foreach port {inp inn ck ckb trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_f0 trim_f1 trim_f2 trim_f3 trim_f4 qr qf vdd vss} {
    port $port index [incr index]
}

select top cell
lassign [box size] width height
puts [format "sampler_pair: %.2f x %.2f um, %d stubs, %d tracks, %d columns" [expr {$width * 0.005}] [expr {$height * 0.005}] \
    [llength $stubs] [llength $segments] [llength $column_list]]
gds write [file join $outdir sampler_pair.gds]
quit -noprompt
