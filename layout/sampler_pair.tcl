set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir
drc off
snap internal

# DRAWING PRIMITIVES
set pitch 0.44
set strip_width 0.29
set gate_gap 0.53
proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}
proc centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}
# horizontal and vertical wires by centre line
proc hwire {layer y x1 x2 {width 0}} {
    if {$width == 0} { set width [dict get {metal1 0.23 metal2 0.26 metal3 0.34 metal4 0.34 locali 0.17 poly 0.2} $layer] }
    rect $layer [expr {min($x1, $x2) - $width / 2.0}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2) + $width / 2.0}] [expr {$y + $width / 2.0}]
}
proc vwire {layer x y1 y2 {width 0}} {
    if {$width == 0} { set width [dict get {metal1 0.23 metal2 0.32 metal3 0.34 metal4 0.34 locali 0.17 poly 0.2} $layer] }
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2) - $width / 2.0}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2) + $width / 2.0}]
}
proc v1 {x y} {
    centred via1 $x $y 0.13 0.13
    centred metal1 $x $y 0.13 0.16
    centred metal2 $x $y 0.16 0.13
}
proc v1h {x y} {
    centred via1 $x $y 0.13 0.13
    centred metal1 $x $y 0.16 0.13
    centred metal2 $x $y 0.16 0.13
}
proc v2 {x y} {
    centred via2 $x $y 0.14 0.14
    centred metal2 $x $y 0.14 0.185
    centred metal3 $x $y 0.17 0.17
}

# DEVICE CELLS
# One single-finger generator cell per kind, width and gate contact. Fingers of one island overlap on their
# strips, so the kit's own devices make the shared diffusion. Kinds n, l (lvt) and p; pb is a PMOS whose
# strips stay in local interconnect, which keeps metal1 off d1, d2, o1 and the tail, and every via onto such a
# strip brings its own mcon. Contact: t or b (metal1 above or below the channel), tl or bl (local interconnect
# only), n (none). Contacts sit 0.53 um from the diffusion rather than the kit's 0.32. At the 0.44 um finger
# pitch a contact then clears the bare gate end of its neighbour, and the well that the kit draws around a
# PMOS contact stays 0.34 um from the NMOS across a shared gate line.
set device_cells [dict create]
proc device_cell {kind w side {length 0.15}} {
    set key "$kind $w $side $length"
    if {[dict exists $::device_cells $key]} { return [dict get $::device_cells $key] }
    set bare [expr {[string index $kind 1] eq "b"}]
    set kind [string index $kind 0]
    set model [dict get {n sky130_fd_pr__nfet_01v8 l sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8} $kind]
    set top [expr {[string index $side 0] eq "t"}]
    set bottom [expr {[string index $side 0] eq "b"}]
    set via [expr {[string index $side 1] eq "l" ? 0 : 100}]
    set made "${model}_w[string map {. p} $w][expr {$length == 0.15 ? "" : "_l[string map {. p} $length]"}]_$side[expr {$bare ? "_li" : ""}]"
    set strip_via [expr {$bare ? 0 : 100}]
    set parameters [magic::gencell_defaults $model sky130 [dict create w $w l $length nf 1 guard 0 \
        topc $top botc $bottom viagate $via gate_to_polycont $::gate_gap viasrc $strip_via viadrn $strip_via]]
    cellname create $made
    pushstack $made
    sky130::${model}_draw $parameters
    property library sky130
    property gencell $model
    property parameters $parameters
    select clear
    box values -100000 -100000 100000 100000
    select area [expr {$kind eq "p" ? "pdiffusion" : "ndiffusion"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    popstack
    set centre [expr {($y1 + $y2) * 0.0025}]
    dict set ::device_cells $key [list $made $centre]
    return [list $made $centre]
}

# ISLANDS OF SHARED DIFFUSION
# Tokens alternate strip net and gate, {s0 g0 s1 g1 ... sN}; a gate is net:side. Strip k lies at x0 + k
# pitch, finger i between strips i and i+1, and the pitch grows with the gate length. Sides tp and bp draw no
# contact but a poly bar that joins the gate to its neighbours of the same net on that side.
set strips {}
proc island {name kind w x0 y tokens {length 0.15}} {
    set half [expr {$w / 2.0}]
    set step [expr {$length + $::strip_width}]
    set gate_half [expr {$length / 2.0}]
    set count [expr {([llength $tokens] - 1) / 2}]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + $k * $step}]
        lappend ::strips [list $name $k $x [expr {$y - $half}] [expr {$y + $half}] [lindex $tokens [expr {2 * $k}]] \
            [expr {[string index $kind 1] eq "b"}]]
    }
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [split [lindex $tokens [expr {2 * $i + 1}]] :] net side
        set cell_side [expr {$side in {tp bp} ? "n" : $side}]
        lassign [device_cell $kind $w $cell_side $length] cell centre
        set x [expr {$x0 + ($i + 0.5) * $step}]
        getcell $cell child 0 0 parent [grid $x]um [grid [expr {$y - $centre}]]um
        set sign [expr {[string index $side 0] eq "t" ? 1 : -1}]
        set pad_y [expr {$y + $sign * ($half + $::gate_gap)}]
        lappend gates [list $i $x $net $side $pad_y]
    }
    # join neighbours of one net on one side
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $gates $i] - xa neta sidea ya
        lassign [lindex $gates [expr {$i + 1}]] - xb netb sideb yb
        if {$neta ne $netb || [string index $sidea 0] ne [string index $sideb 0] || $sidea eq "n"} continue
        set sign [expr {[string index $sidea 0] eq "t" ? 1 : -1}]
        if {$sidea in {t b tl bl} && $sideb in {t b tl bl}} {
            rect poly $xa [expr {$ya - 0.165}] $xb [expr {$ya + 0.165}]
            rect locali $xa [expr {$ya - 0.085}] $xb [expr {$ya + 0.085}]
            if {$sidea in {t b} && $sideb in {t b}} { rect metal1 $xa [expr {$ya - 0.115}] $xb [expr {$ya + 0.115}] }
        } else {
            set edge [expr {$y + $sign * $half}]
            rect poly [expr {$xa - $gate_half}] [expr {$edge + $sign * 0.075}] [expr {$xb + $gate_half}] [expr {$edge + $sign * 0.275}]
        }
    }
    # a lone metal1 contact pad is under the metal1 minimum area
    foreach gate $gates {
        lassign $gate i x net side pad_y
        if {$side ni {t b}} continue
        set alone 1
        foreach other $gates {
            lassign $other j - other_net other_side
            if {abs($j - $i) == 1 && $other_net eq $net && $other_side eq $side} { set alone 0 }
        }
        if {$alone} { centred metal1 $x $pad_y 0.16 0.13 }
    }
}

# metal2 bus at height y over the strips of net in the named islands, with a via on each
proc bus {net y names {x1 ""} {x2 ""}} {
    set xs {}
    foreach strip $::strips {
        lassign $strip name k x bottom top strip_net bare
        if {$name ni $names || $strip_net ne $net} continue
        if {$y < $bottom + 0.16 || $y > $top - 0.16} { error "bus $net at $y misses strip $k of $name" }
        if {$bare} { centred mcon $x $y 0.085 0.085 }
        v1 $x $y
        lappend xs $x
    }
    if {$x1 ne ""} { lappend xs $x1 }
    if {$x2 ne ""} { lappend xs $x2 }
    if {[llength $xs] == 0} { error "bus $net finds no strip" }
    hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
# poly contact with its local interconnect, mcon and a metal1 pad of minimum area
proc poly_contact {x y} {
    centred poly $x $y 0.165 0.165
    centred pc $x $y 0.085 0.085
    centred locali $x $y 0.165 0.085
    centred mcon $x $y 0.085 0.085
    centred metal1 $x $y 0.16 0.13
}

# Mirror image of a left-half island about the sampler's axis, with the nets of the other side
set mirror_nets {sn t4 t4 sn d1 d2 d2 d1 o1 o2 o2 o1 a1 a2 a2 a1 b1 b2 b2 b1 q qb qb q xs1 xs2 xs2 xs1 inp inn inn inp}
proc side_net {net} {
    if {[dict exists $::mirror_nets $net]} { return [dict get $::mirror_nets $net] }
    if {[string match cn* $net]} { return cp[string range $net 2 end] }
    return $net
}
proc mirrored {name kind w x0 y tokens} {
    island ${name} $kind $w $x0 $y $tokens
    set count [expr {([llength $tokens] - 1) / 2}]
    set swapped {}
    foreach token [lreverse $tokens] {
        lassign [split $token :] net side
        lappend swapped [expr {$side eq "" ? [side_net $net] : "[side_net $net]:$side"}]
    }
    island ${name}_m $kind $w [expr {-$x0 - $count * $::pitch}] $y $swapped
}

# substrate or well tap strip with its metal1 rail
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
# metal3 pad along a horizontal track (h) or a vertical line (v); metal4 pad always vertical
proc v3 {x y {orient h}} {
    centred via3 $x $y 0.16 0.16
    if {$orient eq "h"} { centred metal3 $x $y 0.36 0.17 } else { centred metal3 $x $y 0.17 0.36 }
    centred metal4 $x $y 0.17 0.36
}

# SAMPLER
# Drawn once as the cell "sampler", side 1 (d1, o1, a1, b1, q) left of its axis and side 2 mirrored on the
# right; R and F are two instances of it. Rows from the middle: input pair with the tail switch above and the
# trim capacitors beside it, latch columns and reset switches below, then the output stage; the trim decode
# sits on top, where its long wires harm nothing.
load sampler

# INPUT PAIR
# MI1 (A) and MI2 (B) as AABBBBAA in one diffusion: both centroids on the axis, two drain strips each, every
# drain strip between two tail strips. A shorted dummy finger ends the row on each side. The charge-cancelling
# MU2 (inn, on d1) and MU1 (inp, on d2) stand beside it as mirror images.
island mu2 pb 3.6 -3.64 0.2 {d1 inn:t d1 inn:t d1}
island pair pb 4 -2.2 0 {tail tail:tl tail inp:b d1 inp:b tail inn:t d2 inn:t tail inn:t d2 inn:t tail inp:b d1 inp:b tail tail:tl tail}
island mu1 pb 3.6 2.76 -0.2 {d2 inp:b d2 inp:b d2}
# dummy gates strapped to their outer strip in local interconnect
# and the same shape under the inp bar, so that the tail couples to both inputs alike
foreach {x strip_x} {-1.98 -2.2 1.98 2.2} {
    rect locali [expr {$strip_x - 0.085}] 1.95 [expr {$strip_x + 0.085}] 2.615
    rect locali [expr {min($x, $strip_x)}] 2.445 [expr {max($x, $strip_x)}] 2.615
    rect locali [expr {$strip_x - 0.085}] -1.95 [expr {$strip_x + 0.085}] -2.615
    rect locali [expr {$strip_x > 0 ? 1.9 : -2.285}] -2.615 [expr {$strip_x > 0 ? 2.285 : -1.9}] -2.445
}
# both gate bars run the full row, so that every wire crossing the pair passes both inputs alike
hwire metal1 2.53 -3.42 3.42
hwire metal1 -2.53 -3.42 3.42
bus d1 0.8 {pair mu2} -3.64 1.32
bus tail 0 {pair}
bus d2 -0.8 {pair mu1} -1.32 3.64

# TAIL SWITCH
# Four 2.75 um fingers right above the pair, tail down on two spines that pass both input bars alike
island mt p 2.75 -0.88 4.98 {vdd ckb:b tail ckb:b vdd ckb:b tail ckb:b vdd}
bus tail 4.2 {mt} -0.66 0.66
foreach x {-0.66 0.66} {
    v2 $x 4.2
    vwire metal3 $x 4.2 -3.0
    v2 $x 0
}

# CROSS-COUPLED PAIR
# Each side a column: the latch PMOS (two 2.5 um fingers around the o strip, sources on d) above the lvt NMOS,
# one poly gate for both. o1 runs straight down from the PMOS to the NMOS drain.
island ml1p pb 2.5 -2.2 -4.29 {d1 o2:bp o1 o2:bp d1}
island ml2p pb 2.5 1.32 -4.29 {d2 o1:bp o2 o1:bp d2}
island ml1n l 1 -2.2 -6.69 {vss o2:n o1}
island ml2n l 1 1.76 -6.69 {o2 o1:n vss}
# gates of each latch column: poly bar under the PMOS fingers, down to the lvt NMOS, contact outside
foreach sign {-1 1} {
    set x_inner [expr {$sign * 1.98}]
    rect poly [expr {$x_inner - 0.075}] -6.06 [expr {$x_inner + 0.075}] -5.715
    rect poly [expr {$sign * 2.915}] -5.815 [expr {$sign * 1.905}] -5.615
    poly_contact [expr {$sign * 2.75}] -5.715
    centred mcon [expr {$sign * 1.76}] -5.2 0.085 0.085
    centred metal1 [expr {$sign * 1.76}] -5.2 0.115 0.145
    vwire metal1 [expr {$sign * 1.76}] -5.2 -6.1
}
# cross-coupling in the gap between the columns, o1 in its upper half and o2 in its lower
v1 -1.76 -5.65
hwire metal2 -5.65 -1.76 2.75
v1 2.75 -5.65
vwire metal1 2.75 -5.65 -5.715 0.32
v1 1.76 -6.05
hwire metal2 -6.05 1.76 -2.75
v1 -2.75 -6.05
vwire metal1 -2.75 -6.05 -5.715 0.32

# RESET SWITCHES
# Under the columns, so that o1 and o2 continue straight down to MR3 and MR4; MEQ on the axis
island mr1 n 1 -3.2 -7.78 {d1 ckb:b vss}
island mr3 n 0.6 -2.2 -7.98 {vss ckb:b o1}
island meq n 0.5 -0.22 -8.03 {o1 ckb:b o2}
island mr4 n 0.6 1.76 -7.98 {o2 ckb:b vss}
island mr2 n 1 2.76 -7.78 {vss ckb:b d2}
hwire metal1 -8.81 -2.98 2.98 0.26
foreach sign {-1 1} {
    vwire metal1 [expr {$sign * 1.76}] -7.2 -7.6
    vwire metal1 [expr {$sign * 2.2}] -7.2 -7.6
    hwire metal1 -8.08 [expr {$sign * 1.76}] [expr {$sign * 0.22}]
}

# INTEGRATING NODES
bus d1 -3.5 {ml1p} -3.2 -1.32
bus d2 -3.5 {ml2p} 1.32 3.2
foreach {net sign} {d1 -1 d2 1} {
    set x [expr {$sign * 3.2}]
    vwire metal2 $x -3.5 -7.63 0.26
    v1 $x -7.63
    set x [expr {$sign * 1.9}]
    v2 $x [expr {-$sign * 0.8}]
    v2 $x -3.5
    vwire metal3 $x 4.8 -3.5
}

# CLOCK
v1h 0 3.075
vwire metal2 0 3.075 3.45 0.32
v2 0 3.45
vwire metal3 0 3.45 -8.81
# a clock stub under the inp bar matches the coupling of the tail switch gates to the inn bar above
hwire metal1 -2.95 -1.6 1.6
v1h 0.5 -2.95
hwire metal2 -2.95 0 0.5
v2 0 -2.95
v2 0 -8.81
v1h 0.45 -8.81
hwire metal2 -8.81 0 0.45

# TRIM CAPACITORS
# Binary groups of the 0.44 x 0.35 unit, d1 groups on the left and d2 groups mirrored on the right. Each row is
# packed outwards from the tail switch and reaches 1.15 um past the rails, inside a widened well.
# The gates of all 15 units on one side are one poly ladder with a single contact, which keeps metal off d1.
# Group: {bit fingers row_y side}, inner group of a row first
set cap_length 0.35
set cap_groups {{3 8 5.6 bp} {0 1 4.0 tp} {1 2 4.0 tp} {2 4 4.0 tp}}
foreach {sign net prefix} {-1 d1 cn 1 d2 cp} {
    set row_end [dict create 5.6 -1.495 4.0 -1.495]
    foreach group $cap_groups {
        lassign $group bit fingers y side
        set x0 [expr {[dict get $row_end $y] - $fingers * ($cap_length + $strip_width)}]
        dict set row_end $y [expr {$x0 - 0.56}]
        set tokens [list $prefix$bit]
        for {set i 0} {$i < $fingers} {incr i} { lappend tokens $net:$side $prefix$bit }
        if {$sign > 0} { set x0 [expr {-$x0 - $fingers * ($cap_length + $strip_width)}] }
        island $prefix$bit pb 0.44 $x0 $y $tokens $cap_length
        if {$bit == 0} { bus $prefix$bit $y [list $prefix$bit] [expr {$sign * 1.25}] } else { bus $prefix$bit $y [list $prefix$bit] }
    }
    # ladder: rungs from each lower group up to the bar of the upper one, and the contact
    foreach x {-5.2 -3.3 -1.815} {
        rect poly [expr {$sign * $x - 0.075}] 4.3 [expr {$sign * $x + 0.075}] 5.2
    }
    set x [expr {$sign * 2.415}]
    rect poly [expr {$x - 0.165}] 4.8 [expr {$x + 0.165}] 5.2
    poly_contact $x 4.8
    v1 $x 4.8
    hwire metal2 4.8 $x [expr {$sign * 1.9}]
    v2 [expr {$sign * 1.9}] 4.8
}

# OUTPUT STAGE
# NMOS above, PMOS below, each gate a column whose two contacts meet on one line between the rows. From the
# axis out: the set PMOS, the NOR latch half, the b and the a inverter; both latch halves meet at the axis, so
# only a1, a2, q and qb cross it.
set gate_y -12.0
mirrored mia1n n 1 -5.6 -10.97 {vss o1:b a1 o1:b vss}
mirrored mia1p p 0.7 -5.6 -12.88 {vdd o1:t a1 o1:t vdd}
mirrored mib1n n 0.5 -4.16 -11.22 {vss a1:b b1}
mirrored mib1p p 2.5 -4.16 -13.78 {vdd a1:t b1}
mirrored ms1na n 1.5 -3.16 -10.72 {vss b1:b q}
mirrored ms1pa p 1 -3.16 -13.03 {vdd b1:t xs1}
mirrored ms1nb n 0.42 -2.16 -11.26 {vss qb:b q}
mirrored ms1pb p 1 -2.16 -13.03 {xs1 qb:t q}
mirrored mdp1 p 1.5 -1.16 -13.28 {vdd a2:t q a2:t vdd}

foreach s {-1 1} {
    # a: drains and the link to the next gate
    vwire metal2 [expr {$s * 5.16}] -10.69 -12.87
    v1 [expr {$s * 5.16}] -11.0
    v1 [expr {$s * 5.16}] -12.87
    hwire metal1 $gate_y [expr {$s * 4.4}] [expr {$s * 3.94}] 0.26
    v1h [expr {$s * 4.4}] $gate_y
    hwire metal2 $gate_y [expr {$s * 5.16}] [expr {$s * 4.4}]
    # b
    vwire metal2 [expr {$s * 3.72}] -11.25 -12.85
    v1 [expr {$s * 3.72}] -11.25
    v1 [expr {$s * 3.72}] -12.85
    hwire metal1 $gate_y [expr {$s * 3.3}] [expr {$s * 2.94}] 0.26
    v1h [expr {$s * 3.3}] $gate_y
    hwire metal2 $gate_y [expr {$s * 3.72}] [expr {$s * 3.3}]
    # q and qb: both NOR pull-downs, the stack and the set device
    v1 [expr {$s * 2.72}] -11.29
    v1 [expr {$s * 1.72}] -11.29
    hwire metal2 -11.29 [expr {$s * 2.72}] [expr {$s * 1.72}]
    vwire metal2 [expr {$s * 1.72}] -11.29 -12.85
    v1 [expr {$s * 1.72}] -12.85
    v1 [expr {$s * 0.72}] -12.85
    hwire metal2 -12.85 [expr {$s * 1.72}] [expr {$s * 0.72}]
    hwire metal1 -13.25 [expr {$s * 2.72}] [expr {$s * 2.16}]
    # supplies
    foreach {x top} {5.6 -10.47 4.72 -10.47 4.16 -10.97 3.16 -9.97 2.16 -11.05} {
        vwire metal1 [expr {$s * $x}] $top -9.45
    }
    foreach {x bottom} {5.6 -13.23 4.72 -13.23 4.16 -15.03 3.16 -13.53 1.16 -14.03 0.28 -14.03} {
        vwire metal1 [expr {$s * $x}] $bottom -15.55
    }
    # latch output into the first inverter, from the reset row
    v1 [expr {$s * 1.1}] -8.08
    hwire metal2 -8.08 [expr {$s * 1.1}] [expr {$s * 1.3}]
    v2 [expr {$s * 1.3}] -8.08
    vwire metal3 [expr {$s * 1.3}] -8.08 -9.1
    hwire metal3 -9.1 [expr {$s * 1.3}] [expr {$s * 5.95}]
    v2 [expr {$s * 5.95}] -9.1
    vwire metal2 [expr {$s * 5.95}] -9.1 $gate_y
    v1h [expr {$s * 5.95}] $gate_y
    hwire metal1 $gate_y [expr {$s * 5.95}] [expr {$s * 5.38}] 0.26
    # reset sources to the substrate rail
    hwire metal1 -7.9 [expr {$s * 2.76}] [expr {$s * 2.2}] 0.32
    v1 [expr {$s * 2.48}] -7.9
    vwire metal2 [expr {$s * 2.48}] -7.9 -9.45
    v1h [expr {$s * 2.48}] -9.45
}
# tail switch sources to the well rail
foreach x {-0.88 0 0.88} { vwire metal1 $x 6.3 6.9 }

# the two crossings of the output latch: q over qb, a1 over a2
vwire metal2 -1.2 -12.85 -13.4
v2 -1.2 -13.4
hwire metal3 -13.4 -1.2 2.3
v2 2.3 -13.4
vwire metal2 2.3 -13.4 $gate_y
v1h 2.3 $gate_y
hwire metal1 $gate_y 1.94 2.3 0.26
vwire metal2 1.2 -12.85 -14.04
v2 1.2 -14.04
hwire metal3 -14.04 1.2 -2.3
v2 -2.3 -14.04
vwire metal2 -2.3 -14.04 $gate_y
v1h -2.3 $gate_y
hwire metal1 $gate_y -1.94 -2.3 0.26
v2 -5.16 -10.69
hwire metal3 -10.69 -5.16 0.72
v2 0.72 -10.69
vwire metal2 0.72 -10.69 $gate_y
v1h 0.72 $gate_y
v2 5.16 -11.33
hwire metal3 -11.33 5.16 -0.72
v2 -0.72 -11.33
vwire metal2 -0.72 -11.33 $gate_y
v1h -0.72 $gate_y

# RAILS AND WELLS
tap_strip p -6.1 6.1 -9.45
tap_strip n -6.1 6.1 -15.55
tap_strip n -6.1 6.1 6.9
rect nwell -6.3 -5.7 6.3 7.3
rect nwell -6.3 -15.94 6.3 -11.82

# TRIM DECODE
# Static, so its wires may be long. Lower band: the NORs of bits 0 to 2 (cn on the left, cp mirrored on the
# right), PMOS below and NMOS above their shared gate line. Upper band: NMOS below, PMOS above, the NORs of
# bit 3 at the ends and the five input inverters between them.
# NOR: {bit x_s width}; the sign gate (sn, or trim bit 4 for cp) at x_s, the magnitude gate 1 um to its right.
set lower_gate_y 10.33
set lower_tracks {sn 9.4 mn2 8.76 mn1 8.12 mn0 7.48}
foreach {bit x_s w} {2 -5.5 2.4 1 -3.5 1.2 0 -1.5 0.84} {
    set x_m [expr {$x_s + 1.0}]
    set y_p [expr {9.8 - $w / 2.0}]
    mirrored nps$bit p $w [expr {$x_s - 0.22}] $y_p [list vdd sn:t xdn$bit]
    mirrored npm$bit p $w [expr {$x_m - 0.22}] $y_p [list xdn$bit mn$bit:t cn$bit]
    mirrored nns$bit n 0.42 [expr {$x_s - 0.22}] 11.07 [list cn$bit sn:b vss]
    mirrored nnm$bit n 0.42 [expr {$x_m - 0.22}] 11.07 [list vss mn$bit:b cn$bit]
    foreach d {1 -1} {
        set xs [expr {$d * $x_s}]
        set xm [expr {$d * $x_m}]
        set inner [expr {$d * 0.22}]
        hwire metal1 $y_p [expr {$xs + $inner}] [expr {$xm - $inner}]
        hwire metal1 11.07 [expr {$xs + $inner}] [expr {$xm - $inner}]
        vwire metal1 [expr {$xs + $inner}] 11.28 11.8
        vwire metal1 [expr {$xm - $inner}] 11.28 11.8
        vwire metal1 [expr {$xs - $inner}] [expr {9.8 - $w}] 6.9
        # output down to its capacitor group
        v1 [expr {$xs - $inner}] 11.07
        v1 [expr {$xm + $inner}] 11.07
        hwire metal2 11.07 [expr {$xs - $inner}] [expr {$xm + $inner}]
        v1 [expr {$xm + $inner}] 9.55
        vwire metal2 [expr {$xm + $inner}] 11.07 6.3
        # gate contacts down to their tracks
        v1h $xs $lower_gate_y
        vwire metal2 $xs $lower_gate_y [dict get $lower_tracks sn]
        v2 $xs [dict get $lower_tracks sn]
        set xv [expr {$xm - $d * 0.3}]
        hwire metal1 $lower_gate_y $xm $xv 0.26
        v1h $xv $lower_gate_y
        vwire metal2 $xv $lower_gate_y [dict get $lower_tracks mn$bit]
        v2 $xv [dict get $lower_tracks mn$bit]
    }
}
# outputs of the lower band to the capacitor groups: {x of the output, x of the drop, bus y}
# the drop of bit 0 ends above the tail spine and reaches its bus on metal2
foreach {x_out x_drop y_end} {-4.28 -4.855 4.0 -2.28 -3.015 4.0 -0.28 -1.25 4.75} {
    foreach s {-1 1} {
        set x [expr {$s * -$x_drop}]
        hwire metal2 6.3 [expr {$s * -$x_out}] $x 0.37
        v2 $x 6.3
        vwire metal3 $x 6.3 $y_end
        v2 $x $y_end
        vwire metal2 $x $y_end 4.0
    }
}
hwire metal3 9.4 -5.5 -1.5
hwire metal3 9.4 1.5 5.5
hwire metal3 8.76 -4.8 4.8
hwire metal3 8.12 -2.8 2.8
hwire metal3 7.48 -2.22 0.8

# upper band: NORs of bit 3, the PMOS pair of each 4.8 um device as two parallel 2.4 um halves
mirrored nups p 2.4 -5.72 14.98 {vdd sn:b xdn3 sn:b vdd}
mirrored nupm p 2.4 -4.28 14.98 {cn3 mn3:b xdn3 mn3:b cn3}
mirrored nuns n 0.42 -5.72 12.51 {cn3 sn:t vss}
mirrored nunm n 0.42 -3.84 12.51 {vss mn3:t cn3}
foreach d {1 -1} {
    foreach x {-5.28 -3.84} { v1 [expr {$d * $x}] 15.85 }
    hwire metal2 15.85 [expr {$d * -5.28}] [expr {$d * -3.84}]
    foreach x {-4.28 -3.40} { v1 [expr {$d * $x}] 15.2 }
    hwire metal2 15.2 [expr {$d * -4.28}] [expr {$d * -3.40}]
    foreach x {-5.72 -3.40} { v1 [expr {$d * $x}] 12.51 }
    hwire metal2 12.51 [expr {$d * -5.72}] [expr {$d * -3.40}]
    vwire metal2 [expr {$d * -3.40}] 12.51 15.2 0.26
    foreach x {-5.72 -4.84} { vwire metal1 [expr {$d * $x}] 16.18 16.7 }
    foreach x {-5.28 -3.84} { vwire metal1 [expr {$d * $x}] 12.3 11.8 }
    # magnitude gate from its track
    v2 [expr {$d * -3.84}] 14.64
    vwire metal2 [expr {$d * -3.84}] 14.64 13.25
    v1h [expr {$d * -3.84}] 13.25
    # output down to the group of eight
    v2 [expr {$d * -3.735}] 12.51
    # fills the notch between the via pad and the output strap
    rect metal2 [expr {$d * -3.735}] 12.325 [expr {$d * -3.4}] 12.695
    v3 [expr {$d * -3.735}] 12.51 v
    vwire metal4 [expr {$d * -3.735}] 12.51 5.6
    v3 [expr {$d * -3.735}] 5.6 v
    v2 [expr {$d * -3.735}] 5.6
}
# sign gates: sn on the left from its track, trim bit 4 on the right from its input
v2 -5.28 13.9
vwire metal2 -5.28 13.9 13.25
v1h -5.28 13.25
v2 5.28 15.3
vwire metal2 5.28 15.3 13.25
v1h 5.28 13.25

# input inverters: {x input output}; the input contact sits above the PMOS, off to one side, so that the
# supply strip can pass it
set trim_x {}
foreach {x input output} {-2 t0 mn0 -1 t1 mn1 0 t3 mn3 1 t2 mn2 2 t4 sn} {
    island inn$input n 0.42 [expr {$x - 0.22}] 12.51 [list $output $input:n vss]
    island inp$input p 0.84 [expr {$x - 0.22}] 14.2 [list $output $input:n vdd]
    rect poly [expr {$x - 0.075}] 12.8 [expr {$x + 0.075}] 13.7
    rect poly [expr {$x - 0.075}] 14.6 [expr {$x + 0.075}] 15.25
    rect poly [expr {$x - 0.3}] 14.985 [expr {$x + 0.075}] 15.315
    poly_contact [expr {$x - 0.3}] 15.15
    v1 [expr {$x - 0.22}] 12.51
    v1 [expr {$x - 0.22}] 14.2
    vwire metal2 [expr {$x - 0.22}] 12.51 [expr {$output eq "mn3" ? 14.64 : 14.2}]
    vwire metal1 [expr {$x + 0.22}] 12.3 11.8
    vwire metal1 [expr {$x + 0.22}] 14.62 16.7
    v1h [expr {$x - 0.3}] 15.15
    vwire metal2 [expr {$x - 0.3}] 15.15 15.6
    v2 [expr {$x - 0.3}] 15.6
    vwire metal3 [expr {$x - 0.3}] 15.6 17.4
    dict set trim_x $input [expr {$x - 0.3}]
}
vwire metal3 1.7 15.6 15.3
hwire metal3 15.3 1.7 5.28
hwire metal3 14.64 -3.84 3.84
v2 -0.22 14.64
hwire metal3 13.9 1.78 -5.28
v2 1.78 13.9
# inverter outputs down to the lower band: {net x track_y}
foreach {x y} {-2.22 7.48 -1.22 8.12 0.78 8.76} {
    v2 $x 12.9
    v3 $x 12.9 v
    vwire metal4 $x 12.9 $y
    v3 $x $y
}
v3 -3.0 13.9
vwire metal4 -3.0 13.9 9.4
v3 -3.0 9.4
v3 3.0 15.3
vwire metal4 3.0 15.3 9.4
v3 3.0 9.4

# RAILS, STRAPS AND WELLS
tap_strip p -6.1 6.1 11.8
tap_strip n -6.1 6.1 16.7
rect nwell -7.45 -5.7 7.45 10.51
rect nwell -6.3 13.07 6.3 17.1
# Supply straps on metal3 at the outer edge, clear of the first inverter's input drop. On metal2 beside that
# drop, the vdd strap alone gave o1 0.4 fF more than o2.
foreach y {16.7 6.9 -15.55} {
    hwire metal1 $y -6.95 -6.0 0.29
    v1h -6.75 $y
    v2 -6.75 $y
}
vwire metal3 -6.75 -15.55 16.7
foreach y {11.8 -9.45} {
    hwire metal1 $y -7.6 -6.0 0.29
    v1h -7.4 $y
    v2 -7.4 $y
}
vwire metal3 -7.4 -9.45 11.8

# PORT WIRING
# inputs: a via stack from each gate bar up to metal4, where the lines to both samplers run
foreach {x y} {-2.6 2.53 2.6 -2.53} {
    v1h $x $y
    v2 $x $y
    v3 $x $y v
}
# clock down to the lower edge on metal4, output on metal2
vwire metal3 0 -8.81 -9.2
v3 0 -9.2 v
vwire metal4 0 -9.2 -16.4
vwire metal2 -1.2 -13.4 -16.4 0.26

# TOP CELL
# R on the left, F mirrored on the right. Rails, wells and the input lines cross the gap; clocks and outputs
# leave by the lower edge and the trim inputs by the upper edge, at mirrored places.
set offset 8.05
load sampler_pair
getcell sampler child 0 0 parent -[grid $offset]um 0um
getcell sampler h child 0 0 parent [grid $offset]um 0um

proc global_x {side x} { return [expr {$side eq "r" ? $x - $::offset : $::offset - $x}] }
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    label $name c $layer
    port make
}

set gap [expr {$offset - 6.1}]
foreach y {16.7 11.8 6.9 -9.45 -15.55} { hwire metal1 $y -$gap $gap 0.29 }
foreach {y1 y2} {-5.7 10.51 13.07 17.1 -15.94 -11.82} { rect nwell -$gap $y1 $gap $y2 }
# A vss shield between the samplers: the reset of one sampler otherwise kicks the facing o2 and d2 of the other
# through about 0.1 fF, enough to move the threshold by millivolts.
vwire metal2 0 -13.0 11.8
v1h 0 -9.45
v1h 0 11.8
pin vdd metal1 -1.1 16.555 1.1 16.845
pin vss metal1 -1.1 11.655 1.1 11.945
set input_end [global_x r -2.6]
pin inn metal4 $input_end 2.36 [expr {-$input_end}] 2.7
pin inp metal4 $input_end -2.7 [expr {-$input_end}] -2.36
foreach side {r f} clock {ckb ck} {
    set x [global_x $side 0]
    pin $clock metal4 [expr {$x - 0.17}] -16.4 [expr {$x + 0.17}] -16.0
    set x [global_x $side -1.2]
    pin q$side metal2 [expr {$x - 0.13}] -16.4 [expr {$x + 0.13}] -16.0
    dict for {input x} $trim_x {
        set x [global_x $side $x]
        pin trim_$side[string index $input 1] metal3 [expr {$x - 0.17}] 17.0 [expr {$x + 0.17}] 17.4
    }
}

# port order of the schematic
set index 0
foreach port {inp inn ck ckb trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_f0 trim_f1 trim_f2 trim_f3 trim_f4 qr qf vdd vss} {
    port $port index [incr index]
}

select top cell
lassign [box size] width height
puts [format "sampler_pair: %.2f x %.2f um, %d islands, %d fingers" [expr {$width * 0.005}] [expr {$height * 0.005}] \
    [llength [lsort -unique [lmap strip $strips {lindex $strip 0}]]] [expr {[llength $strips] - [llength [lsort -unique [lmap strip $strips {lindex $strip 0}]]]}]]
gds write [file join $outdir sampler_pair.gds]
quit -noprompt
