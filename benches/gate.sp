gate testbench: enable swept across the strobe period, hold and reset in idle, lvl at each kind of opening

* SUPPLY
Vdd vdd 0 {vdd}

* SWEEP INSTANCE
* ck is a 1 GHz strobe. en toggles every 2.0125 ns, so its rising and its falling
* edges each step through the whole strobe period in 25 ps steps (40 of each).
Vck cksrc 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
Rck cksrc ck 50
Ven ensrc 0 pulse(0 {vdd} 3n 50p 50p 1.9625n 4.025n)
Ren ensrc en 200
Vrst rstsrc 0 {vdd}
Rrst rstsrc rstn 200
* lvl drives a logic input and about 18 fF of routing to the logic, out as before.
X1 ck en rstn out lvl vdd 0 gate
XL1N outb out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1 m=1
XL1P outb out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
XL1W out 0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
XL1LN lvlb lvl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XL1LP lvlb lvl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1 m=1
XL1LW lvl 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* IDLE INSTANCE
* Four strobe cycles, a 1 ns postamble low and then the idle high. en falls at 7 ns
* while ck is high, and rstn is pulsed low from 10 ns to 12 ns.
Vck2 ck2src 0 pwl(0 0 1n 0 1.05n {vdd} 1.5n {vdd} 1.55n 0 2n 0 2.05n {vdd} 2.5n {vdd} 2.55n 0
+ 3n 0 3.05n {vdd} 3.5n {vdd} 3.55n 0 5n 0 5.05n {vdd})
Rck2 ck2src ck2 50
Ven2 en2src 0 pwl(0 {vdd} 7n {vdd} 7.05n 0)
Ren2 en2src en2 200
Vrst2 rst2src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 12n 0 12.05n {vdd})
Rrst2 rst2src rstn2 200
X2 ck2 en2 rstn2 out2 lvl2 vdd 0 gate
XL2N out2b out2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1 m=1
XL2P out2b out2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
XL2W out2 0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
XL2LN lvl2b lvl2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XL2LP lvl2b lvl2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1 m=1
XL2LW lvl2 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* LEVEL INSTANCE
* Idle high to 6 ns, a 2 ns preamble low, eight strobe cycles from 8 ns, a postamble low
* and the idle high again from 17 ns. en opens in the idle high (2 ns), in the preamble
* (7 ns), in the middle of a strobe-low UI (10.75 ns) and of a strobe-high UI (13.25 ns).
* rstn is then pulsed low with en low (18 ns) and, after an opening at 20 ns, with en high
* (22 ns).
Vck3 ck3src 0 pwl(0 {vdd} 6n {vdd} 6.05n 0 8n 0 8.05n {vdd} 8.5n {vdd} 8.55n 0
+ 9n 0 9.05n {vdd} 9.5n {vdd} 9.55n 0 10n 0 10.05n {vdd} 10.5n {vdd} 10.55n 0
+ 11n 0 11.05n {vdd} 11.5n {vdd} 11.55n 0 12n 0 12.05n {vdd} 12.5n {vdd} 12.55n 0
+ 13n 0 13.05n {vdd} 13.5n {vdd} 13.55n 0 14n 0 14.05n {vdd} 14.5n {vdd} 14.55n 0
+ 15n 0 15.05n {vdd} 15.5n {vdd} 15.55n 0 17n 0 17.05n {vdd})
Rck3 ck3src ck3 50
Ven3 en3src 0 pwl(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 7n 0 7.05n {vdd} 10n {vdd} 10.05n 0
+ 10.725n 0 10.775n {vdd} 12n {vdd} 12.05n 0 13.225n 0 13.275n {vdd} 14n {vdd} 14.05n 0
+ 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0)
Ren3 en3src en3 200
Vrst3 rst3src 0 pwl(0 {vdd} 18n {vdd} 18.05n 0 19n 0 19.05n {vdd} 22n {vdd} 22.05n 0 23n 0 23.05n {vdd})
Rrst3 rst3src rstn3 200
X3 ck3 en3 rstn3 out3 lvl3 vdd 0 gate
XL3N out3b out3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1 m=1
XL3P out3b out3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
XL3W out3 0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
XL3LN lvl3b lvl3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XL3LP lvl3b lvl3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1 m=1
XL3LW lvl3 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

.control
* The 2 ps maximum step keeps ngspice from stopping on "timestep too small".
tran 1p 166.1n 0 2p

* THRESHOLD AND STROBE HIGH TIME
meas tran vddv avg v(vdd) from=1n to=2n
let half = vddv/2
meas tran ckrise when v(ck)=$&half rise=10
meas tran ckfall when v(ck)=$&half fall=10
let thigh = ckfall - ckrise

* DELAY ON A CLEANLY ENABLED CYCLE
meas tran ckr when v(ck)=$&half rise=4
meas tran outr when v(out)=$&half rise=1 td=4n
meas tran ckf when v(ck)=$&half fall=4
meas tran outf when v(out)=$&half fall=1 td=4.3n
let delay_rise_ps = (outr - ckr)*1e12
let delay_fall_ps = (outf - ckf)*1e12
let delay_ps = (delay_rise_ps + delay_fall_ps)/2
let dcd_ps = delay_rise_ps - delay_fall_ps

* PULSES PER STROBE CYCLE
* The time out spends above half supply in each cycle is its pulse width there. A cycle
* with a pulse narrower than 90 % of the strobe high time counts as a runt, and a cycle
* that holds more than one pulse counts as well.
let hi = v(out) gt half
let n = length(hi)
let edges = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let pulses = mean(edges)*(n-1)
let runts = 0
let full = 0
let cycle = 3
while cycle < 166
  let from = cycle*1e-9 + 10e-12
  let to = from + 1e-9
  meas tran width integ hi from=$&from to=$&to
  if width > 0.9*thigh
    let full = full + 1
  else
    if width > 0
      let runts = runts + 1
    end
  end
  let cycle = cycle + 1
end
let extra = pulses - full - runts
if extra > 0
  let runts = runts + extra
end

* INPUT CAPACITANCE
let ick = (v(cksrc) - v(ck))/50
meas tran qck integ ick from=3.95n to=4.45n
let ck_cap_ff = qck/vddv*1e15
let ien = (v(ensrc) - v(en))/200
meas tran qen integ ien from=2.95n to=3.6n
let en_cap_ff = qen/vddv*1e15

* HOLD IN IDLE AND RESET
meas tran heldmin min v(out2) from=7.3n to=9.9n
meas tran clearmax max v(out2) from=10.4n to=16n
let held_high = heldmin gt 0.9*vddv
let cleared = clearmax lt 0.1*vddv

* LEVEL AT EACH KIND OF OPENING
meas tran lvidle find v(lvl3) at=5.9n
meas tran lvpre find v(lvl3) at=10.6n
meas tran lvlow find v(lvl3) at=13.1n
meas tran lvhigh find v(lvl3) at=17.9n
let lvl_idle = lvidle gt half
let lvl_preamble = lvpre gt half
let lvl_burst_low = lvlow gt half
let lvl_burst_high = lvhigh gt half

* LEVEL CLEARED BY rstn, WITH en LOW AND WITH en HIGH
meas tran lvclr_low max v(lvl3) from=18.8n to=19.9n
meas tran lvset find v(lvl3) at=21.9n
meas tran lvclr_high max v(lvl3) from=22.8n to=26.5n
let lvl_cleared_en_low = (lvhigh gt 0.9*vddv) * (lvclr_low lt 0.1*vddv)
let lvl_cleared_en_high = (lvset gt 0.9*vddv) * (lvclr_high lt 0.1*vddv)

* LEVEL SETUP FROM THE SWEEP
* Each rise of en comes 25 ps later in the strobe period than the one before, and lvl is
* read just before the next rise. Within 250 ps of a rising strobe edge lvl turns from 0 to
* 1, and within 250 ps of a falling edge from 1 to 0. The setup is the middle of the two
* phases on either side of each turn, so it is known to 25 ps. lvl_sweep_ok is 1 only when
* each window holds readings of both levels and all of one level lie on one side.
meas tran tck_rise when v(ck)=$&half rise=1
meas tran tck_fall when v(ck)=$&half fall=1
let last_low_r = -1
let first_high_r = 1
let last_high_f = -1
let first_low_f = 1
let k = 1
while k <= 40
  meas tran ten when v(en)=$&half rise=$&k
  let tread = ten + 3.5e-9
  meas tran lvk find v(lvl) at=$&tread
  let bit = lvk gt half
  let pr = (ten - tck_rise)/1e-9
  let pr = (pr - floor(pr + 0.5))*1e-9
  let pf = (ten - tck_fall)/1e-9
  let pf = (pf - floor(pf + 0.5))*1e-9
  if abs(pr) < 0.25e-9
    if bit > 0.5
      if pr < first_high_r
        let first_high_r = pr
      end
    else
      if pr > last_low_r
        let last_low_r = pr
      end
    end
  end
  if abs(pf) < 0.25e-9
    if bit > 0.5
      if pf > last_high_f
        let last_high_f = pf
      end
    else
      if pf < first_low_f
        let first_low_f = pf
      end
    end
  end
  let k = k + 1
end
let lvl_setup_rise_ps = (last_low_r + first_high_r)/2*1e12
let lvl_setup_fall_ps = (last_high_f + first_low_f)/2*1e12
let lvl_setup_ps = (lvl_setup_rise_ps + lvl_setup_fall_ps)/2
let found = (last_low_r gt -1) * (first_high_r lt 1) * (last_high_f gt -1) * (first_low_f lt 1)
let lvl_sweep_ok = found * (last_low_r lt first_high_r) * (last_high_f lt first_low_f)

print pulses full runts delay_rise_ps delay_fall_ps delay_ps dcd_ps ck_cap_ff en_cap_ff held_high cleared
print lvl_idle lvl_preamble lvl_burst_low lvl_burst_high lvl_cleared_en_low lvl_cleared_en_high
print lvl_setup_rise_ps lvl_setup_fall_ps lvl_setup_ps lvl_sweep_ok
.endc
.end
