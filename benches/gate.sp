gate testbench: enable swept across the strobe period, then hold and reset in idle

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
X1 ck en rstn out vdd 0 gate
XL1N outb out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1 m=1
XL1P outb out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
XL1W out 0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1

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
X2 ck2 en2 rstn2 out2 vdd 0 gate
XL2N out2b out2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1 m=1
XL2P out2b out2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
XL2W out2 0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1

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

print pulses full runts delay_rise_ps delay_fall_ps delay_ps dcd_ps ck_cap_ff en_cap_ff held_high cleared
.endc
.end
