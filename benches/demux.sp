demux testbench: 64-edge read burst with static preamble and postamble

.param tstart=5n      $ first rising crossing of ck
.param tres=300p      $ sampler resolve time after each ck edge
.param trelease=2n    $ rstn rises here, 3 ns ahead of the first edge

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* STROBE
* Exactly 32 cycles, so 64 gated edges, low before and after.
Vck cksrc 0 pulse(0 {vdd} {tstart-25p} 50p 50p 450p 1n 32)
Rck cksrc ck 50

* SAMPLER OUTPUTS
* PRBS7 (x^7 + x^6 + 1) from state 1111111. Bit n is the top register bit before shift n, so the
* burst starts with seven ones. Even bits go to dr and odd bits to df, each changing tres after
* its own ck edge. Both start at the complement of their first bit, so a stale capture shows.
Vdr drsrc 0 pwl(
+ 0 0  1n 0 1.1n {vdd}  5n {vdd} 5.1n 0  11n 0 11.1n {vdd}  12n {vdd} 12.1n 0
+ 17n 0 17.1n {vdd}  19n {vdd} 19.1n 0  23n 0 23.1n {vdd}  24n {vdd} 24.1n 0  25n 0 25.1n {vdd}
+ 26n {vdd} 26.1n 0  29n 0 29.1n {vdd}
+ ) td={tstart+tres-1050p}
Rdr drsrc dr 200
Vdf dfsrc 0 pwl(
+ 0 0  1n 0 1.1n {vdd}  4n {vdd} 4.1n 0  7n 0 7.1n {vdd}  8n {vdd} 8.1n 0
+ 10n 0 10.1n {vdd}  11n {vdd} 11.1n 0  13n 0 13.1n {vdd}  15n {vdd} 15.1n 0  16n 0 16.1n {vdd}
+ 18n {vdd} 18.1n 0  19n 0 19.1n {vdd}  20n {vdd} 20.1n 0  21n 0 21.1n {vdd}  23n {vdd} 23.1n 0
+ 24n 0 24.1n {vdd}  28n {vdd} 28.1n 0  29n 0 29.1n {vdd}  31n {vdd} 31.1n 0
+ ) td={tstart+tres-550p}
Rdf dfsrc df 200

* RESET
Vrstn rstnsrc 0 pwl(0 0 {trelease-50p} 0 {trelease+50p} {vdd})
Rrstn rstnsrc rstn 200

* DEVICE UNDER TEST
X1 dr df ck rstn word0 word1 word2 word3 word4 word5 word6 word7 wclk
+ edges0 edges1 edges2 edges3 edges4 edges5 edges6 vdd vss demux

* OUTPUT LOADS
* One logic input (an inverter of about 5 fF) and 10 fF of routing on every output.
.subckt logicload in vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
Cout out vss 1f
Cwire in vss 10f
.ends
Xlw0 word0 vdd vss logicload
Xlw1 word1 vdd vss logicload
Xlw2 word2 vdd vss logicload
Xlw3 word3 vdd vss logicload
Xlw4 word4 vdd vss logicload
Xlw5 word5 vdd vss logicload
Xlw6 word6 vdd vss logicload
Xlw7 word7 vdd vss logicload
Xlwclk wclk vdd vss logicload
Xle0 edges0 vdd vss logicload
Xle1 edges1 vdd vss logicload
Xle2 edges2 vdd vss logicload
Xle3 edges3 vdd vss logicload
Xle4 edges4 vdd vss logicload
Xle5 edges5 vdd vss logicload
Xle6 edges6 vdd vss logicload

.tran 20p 45n

.control
run

* INPUT LOADS
* Charge drawn from each source over its first edge, all rising, divided by the swing. The
* integral runs on the simulator's own points. The sampler outputs meet a flop whose master is
* open, so their figures include that node.
let swing = v(vdd)[0]
let last = length(time) - 1
let steps = time[1,last] - time[0,last-1]
let mid = time[1,last]
let tck = vecmin(time + (v(ck) lt swing/2))
let tdr = vecmin(time + (v(drsrc) lt swing/2))
let tdf = vecmin(time + (v(dfsrc) lt swing/2))
let trstn = vecmin(time + (v(rstnsrc) lt swing/2))
let flow = (vck#branch[1,last] + vck#branch[0,last-1])/2
let inside = mid lt tck + 450p
let ck_cin_ff = -mean(flow*steps*inside)*length(steps)/swing*1e15
let flow = (vdr#branch[1,last] + vdr#branch[0,last-1])/2
let inside = (mid gt tdr - 150p)*(mid lt tdr + 350p)
let dr_cin_ff = -mean(flow*steps*inside)*length(steps)/swing*1e15
let flow = (vdf#branch[1,last] + vdf#branch[0,last-1])/2
let inside = (mid gt tdf - 150p)*(mid lt tdf + 350p)
let df_cin_ff = -mean(flow*steps*inside)*length(steps)/swing*1e15
let flow = (vrstn#branch[1,last] + vrstn#branch[0,last-1])/2
let inside = (mid gt trstn - 150p)*(mid lt trstn + 350p)
let rstn_cin_ff = -mean(flow*steps*inside)*length(steps)/swing*1e15
set ck_cin = "$&ck_cin_ff"
set dr_cin = "$&dr_cin_ff"
set df_cin = "$&df_cin_ff"
set rstn_cin = "$&rstn_cin_ff"

* SCAN DATA
linearize v(vdd) v(ck) v(drsrc) v(dfsrc) v(rstnsrc) v(wclk) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7) v(edges0) v(edges1) v(edges2) v(edges3) v(edges4) v(edges5) v(edges6) v(x1.ckd_p) v(x1.fck_n) v(x1.wck_n) v(x1.wck_p) v(x1.r0) v(x1.r1) v(x1.r2) v(x1.r3) v(x1.f0) v(x1.f1) v(x1.f2) v(x1.f3)
let vsupply = v(vdd)[0]
let vth = vsupply/2
let n = length(time)
let dt = time[1] - time[0]
let lo = n - 2
let hi = n - 1

* EXPECTED PRBS7
let sent = vector(64)*0
let s6 = 1
let s5 = 1
let s4 = 1
let s3 = 1
let s2 = 1
let s1 = 1
let s0 = 1
let k = 0
while k < 64
  let sent[k] = s6
  let feedback = s6 + s5 - 2*s6*s5
  let s6 = s5
  let s5 = s4
  let s4 = s3
  let s3 = s2
  let s2 = s1
  let s1 = s0
  let s0 = feedback
  let k = k + 1
end

* CROSSING FLAGS
* Element i-1 is nonzero when a word output, a chain flop or a count output crosses vth between
* points i-1 and i. The scan tests one flag in place of several vectors and dates the crossing
* mid-interval.
let ck = v(ck)
let drsource = v(drsrc)
let dfsource = v(dfsrc)
let rstnsource = v(rstnsrc)
let wc = v(wclk)
let rclock = v(x1.ckd_p)
let fclock = v(x1.fck_n)
let wckn = v(x1.wck_n)
let wckp = v(x1.wck_p)
let wd0 = v(word0)
let wd1 = v(word1)
let wd2 = v(word2)
let wd3 = v(word3)
let wd4 = v(word4)
let wd5 = v(word5)
let wd6 = v(word6)
let wd7 = v(word7)
let word_flips = ((wd0[1,hi] - vth)*(wd0[0,lo] - vth) lt 0) + ((wd1[1,hi] - vth)*(wd1[0,lo] - vth) lt 0)
let word_flips = word_flips + ((wd2[1,hi] - vth)*(wd2[0,lo] - vth) lt 0) + ((wd3[1,hi] - vth)*(wd3[0,lo] - vth) lt 0)
let word_flips = word_flips + ((wd4[1,hi] - vth)*(wd4[0,lo] - vth) lt 0) + ((wd5[1,hi] - vth)*(wd5[0,lo] - vth) lt 0)
let word_flips = word_flips + ((wd6[1,hi] - vth)*(wd6[0,lo] - vth) lt 0) + ((wd7[1,hi] - vth)*(wd7[0,lo] - vth) lt 0)
let chain_flips = 0*word_flips
foreach node r0 r1 r2 r3 f0 f1 f2 f3
  let x = v(x1.$node)
  let chain_flips = chain_flips + ((x[1,hi] - vth)*(x[0,lo] - vth) lt 0)
end
let count_flips = 0*word_flips
foreach node edges1 edges2 edges3 edges4 edges5 edges6
  let x = v($node)
  let count_flips = count_flips + ((x[1,hi] - vth)*(x[0,lo] - vth) lt 0)
end

* SCAN
* Word bits are read at the first point past each wclk crossing. edges_settle runs from the last
* ck fall to the last crossing of edges1 to edges6. word_setup and word_hold are
* taken at the outputs against wclk. capture_setup runs from the last chain flop crossing to the
* fall of wck_n, where the word register master starts to close, and capture_hold from the rise
* of wck_p, where it is shut, to the next chain flop crossing.
let ck_rise = 0
let ck_fall = 0
let ck_last = 0
let ck_edges = 0
let dr_change = 0
let df_change = 0
let rstn_rise = 0
let rck_rise = 0
let fck_fall = 0
let wck_last = 0
let wclk_last = 0
let words = 0
let compared = 0
let word_errors = 0
let word_change = 0
let chain_change = 0
let count_change = 0
let setup = 1
let hold = 1
let hold_open = 0
let capture_setup = 1
let capture_hold = 1
let capture_open = 0
let i = 1
while i < n
  if ck[i-1] lt vth and ck[i] ge vth
    let ck_edges = ck_edges + 1
    if ck_rise eq 0
      let ck_rise = time[i-1] + (vth - ck[i-1])/(ck[i] - ck[i-1])*dt
    end
  end
  if ck[i-1] ge vth and ck[i] lt vth
    let ck_edges = ck_edges + 1
    let ck_last = time[i-1] + (vth - ck[i-1])/(ck[i] - ck[i-1])*dt
    if ck_fall eq 0
      let ck_fall = ck_last
    end
  end
  if ck_rise gt 0 and dr_change eq 0 and (drsource[i-1] - vth)*(drsource[i] - vth) lt 0
    let dr_change = time[i-1] + (vth - drsource[i-1])/(drsource[i] - drsource[i-1])*dt
  end
  if ck_fall gt 0 and df_change eq 0 and (dfsource[i-1] - vth)*(dfsource[i] - vth) lt 0
    let df_change = time[i-1] + (vth - dfsource[i-1])/(dfsource[i] - dfsource[i-1])*dt
  end
  if rstn_rise eq 0 and rstnsource[i-1] lt vth and rstnsource[i] ge vth
    let rstn_rise = time[i-1] + (vth - rstnsource[i-1])/(rstnsource[i] - rstnsource[i-1])*dt
  end
  if ck_rise gt 0 and rck_rise eq 0 and rclock[i-1] lt vth and rclock[i] ge vth
    let rck_rise = time[i-1] + (vth - rclock[i-1])/(rclock[i] - rclock[i-1])*dt
  end
  if ck_fall gt 0 and fck_fall eq 0 and fclock[i-1] ge vth and fclock[i] lt vth
    let fck_fall = time[i-1] + (vth - fclock[i-1])/(fclock[i] - fclock[i-1])*dt
  end

  if chain_flips[i-1] gt 0
    let chain_change = time[i-1] + dt/2
    if capture_open
      let capture_hold = min(capture_hold, chain_change - wck_last)
      let capture_open = 0
    end
  end
  if wckn[i-1] ge vth and wckn[i] lt vth and chain_change gt 0
    let wckn_fall = time[i-1] + (vth - wckn[i-1])/(wckn[i] - wckn[i-1])*dt
    let capture_setup = min(capture_setup, wckn_fall - chain_change)
  end
  if wckp[i-1] lt vth and wckp[i] ge vth
    let wck_last = time[i-1] + (vth - wckp[i-1])/(wckp[i] - wckp[i-1])*dt
    let capture_open = 1
  end

  if count_flips[i-1] gt 0
    let count_change = time[i-1] + dt/2
  end
  if word_flips[i-1] gt 0
    let word_change = time[i-1] + dt/2
    if hold_open
      let hold = min(hold, word_change - wclk_last)
      let hold_open = 0
    end
  end
  if wc[i-1] lt vth and wc[i] ge vth
    let wclk_last = time[i-1] + (vth - wc[i-1])/(wc[i] - wc[i-1])*dt
    let hold_open = 1
    if words lt 8
      let got = vector(8)*0
      let got[0] = wd0[i] gt vth
      let got[1] = wd1[i] gt vth
      let got[2] = wd2[i] gt vth
      let got[3] = wd3[i] gt vth
      let got[4] = wd4[i] gt vth
      let got[5] = wd5[i] gt vth
      let got[6] = wd6[i] gt vth
      let got[7] = wd7[i] gt vth
      let j = 0
      while j < 8
        if got[j] ne sent[8*words + j]
          let word_errors = word_errors + 1
        end
        let j = j + 1
      end
      let compared = compared + 8
      if word_change gt 0
        let setup = min(setup, wclk_last - word_change)
      end
    end
    let words = words + 1
  end
  let i = i + 1
end

* LAST WORD AT THE END
* The last word must still stand long after the postamble.
let final = vector(8)*0
let final[0] = wd0[hi] gt vth
let final[1] = wd1[hi] gt vth
let final[2] = wd2[hi] gt vth
let final[3] = wd3[hi] gt vth
let final[4] = wd4[hi] gt vth
let final[5] = wd5[hi] gt vth
let final[6] = wd6[hi] gt vth
let final[7] = wd7[hi] gt vth
let j = 0
while j < 8
  if final[j] ne sent[56 + j]
    let word_errors = word_errors + 1
  end
  let j = j + 1
end
let word_errors = word_errors + 64 - compared

* EDGE COUNT AFTER THE BURST
let edges = (v(edges0)[hi] gt vth) + 2*(v(edges1)[hi] gt vth) + 4*(v(edges2)[hi] gt vth)
let edges = edges + 8*(v(edges3)[hi] gt vth) + 16*(v(edges4)[hi] gt vth)
let edges = edges + 32*(v(edges5)[hi] gt vth) + 64*(v(edges6)[hi] gt vth)

* FIGURES
* A figure is printed only when every crossing that it needs was found.
echo "words = $&words"
echo "edges = $&edges"
echo "word_errors = $&word_errors"
echo "strobe_edges = $&ck_edges"
if dr_change gt 0
  let resolve_ps = (dr_change - ck_rise)*1e12
  echo "resolve_ps = $&resolve_ps"
end
if ck_rise gt 0 and rck_rise gt 0
  let write_delay_rise_ps = (rck_rise - ck_rise)*1e12
  echo "write_delay_rise_ps = $&write_delay_rise_ps"
end
if ck_fall gt 0 and fck_fall gt 0
  let write_delay_fall_ps = (fck_fall - ck_fall)*1e12
  echo "write_delay_fall_ps = $&write_delay_fall_ps"
end
if words ge 8 and wck_last gt ck_last
  let word_clock_delay_ps = (wck_last - ck_last)*1e12
  echo "word_clock_delay_ps = $&word_clock_delay_ps"
end
if words ge 8 and wclk_last gt ck_last
  let last_word_delay_ps = (wclk_last - ck_last)*1e12
  echo "last_word_delay_ps = $&last_word_delay_ps"
end
if ck_last gt 0 and count_change gt ck_last
  let edges_settle_ps = (count_change - ck_last)*1e12
  echo "edges_settle_ps = $&edges_settle_ps"
end
if capture_setup lt 1
  let capture_setup_ps = capture_setup*1e12
  echo "capture_setup_ps = $&capture_setup_ps"
end
if capture_hold lt 1
  let capture_hold_ps = capture_hold*1e12
  echo "capture_hold_ps = $&capture_hold_ps"
end
if setup lt 1
  let word_setup_ps = setup*1e12
  echo "word_setup_ps = $&word_setup_ps"
end
if hold lt 1
  let word_hold_ps = hold*1e12
  echo "word_hold_ps = $&word_hold_ps"
end
if ck_rise gt 0 and dr_change gt 0 and df_change gt 0 and rstn_rise gt 0
  echo "ck_cin_ff = $ck_cin"
  echo "dr_cin_ff = $dr_cin"
  echo "df_cin_ff = $df_cin"
  echo "rstn_cin_ff = $rstn_cin"
end
.endc
.end
