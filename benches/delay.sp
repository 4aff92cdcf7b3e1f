dline delay over every code, rise and fall

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* STROBE
* Each 4.5 ns slot carries two 500 ps pulses (50 ps edges, 50% points 500 ps apart).
* The first pulse follows a long low, like the first strobe edge after the preamble.
* The second one stands for the rest of the burst.
Vstrobe1 strobe1 0 pulse(0 {vdd} 0.5n 50p 50p 450p 4.5n)
Vstrobe2 strobe strobe1 pulse(0 {vdd} 1.5n 50p 50p 450p 4.5n)
Rstrobe strobe in 50
* about 100 um of met2 from the strobe gate, 0.15 fF/um
Cwin in 0 15f

* SELECTS
* sel<k> rises at the start of slot k+1 and stays high, so slot c runs code c.
Vsel0 selsrc0 0 pulse(0 {vdd} 4.5n 100p 100p 1 2)
Rsel0 selsrc0 sel0 200
Vsel1 selsrc1 0 pulse(0 {vdd} 9n 100p 100p 1 2)
Rsel1 selsrc1 sel1 200
Vsel2 selsrc2 0 pulse(0 {vdd} 13.5n 100p 100p 1 2)
Rsel2 selsrc2 sel2 200
Vsel3 selsrc3 0 pulse(0 {vdd} 18n 100p 100p 1 2)
Rsel3 selsrc3 sel3 200
Vsel4 selsrc4 0 pulse(0 {vdd} 22.5n 100p 100p 1 2)
Rsel4 selsrc4 sel4 200
Vsel5 selsrc5 0 pulse(0 {vdd} 27n 100p 100p 1 2)
Rsel5 selsrc5 sel5 200
Vsel6 selsrc6 0 pulse(0 {vdd} 31.5n 100p 100p 1 2)
Rsel6 selsrc6 sel6 200
Vsel7 selsrc7 0 pulse(0 {vdd} 36n 100p 100p 1 2)
Rsel7 selsrc7 sel7 200
Vsel8 selsrc8 0 pulse(0 {vdd} 40.5n 100p 100p 1 2)
Rsel8 selsrc8 sel8 200
Vsel9 selsrc9 0 pulse(0 {vdd} 45n 100p 100p 1 2)
Rsel9 selsrc9 sel9 200
Vsel10 selsrc10 0 pulse(0 {vdd} 49.5n 100p 100p 1 2)
Rsel10 selsrc10 sel10 200
Vsel11 selsrc11 0 pulse(0 {vdd} 54n 100p 100p 1 2)
Rsel11 selsrc11 sel11 200
Vsel12 selsrc12 0 pulse(0 {vdd} 58.5n 100p 100p 1 2)
Rsel12 selsrc12 sel12 200
Vsel13 selsrc13 0 pulse(0 {vdd} 63n 100p 100p 1 2)
Rsel13 selsrc13 sel13 200
Vsel14 selsrc14 0 pulse(0 {vdd} 67.5n 100p 100p 1 2)
Rsel14 selsrc14 sel14 200
Vsel15 selsrc15 0 pulse(0 {vdd} 72n 100p 100p 1 2)
Rsel15 selsrc15 sel15 200
Vsel16 selsrc16 0 pulse(0 {vdd} 76.5n 100p 100p 1 2)
Rsel16 selsrc16 sel16 200
Vsel17 selsrc17 0 pulse(0 {vdd} 81n 100p 100p 1 2)
Rsel17 selsrc17 sel17 200
Vsel18 selsrc18 0 pulse(0 {vdd} 85.5n 100p 100p 1 2)
Rsel18 selsrc18 sel18 200
Vsel19 selsrc19 0 pulse(0 {vdd} 90n 100p 100p 1 2)
Rsel19 selsrc19 sel19 200
Vsel20 selsrc20 0 pulse(0 {vdd} 94.5n 100p 100p 1 2)
Rsel20 selsrc20 sel20 200
Vsel21 selsrc21 0 pulse(0 {vdd} 99n 100p 100p 1 2)
Rsel21 selsrc21 sel21 200
Vsel22 selsrc22 0 pulse(0 {vdd} 103.5n 100p 100p 1 2)
Rsel22 selsrc22 sel22 200
Vsel23 selsrc23 0 pulse(0 {vdd} 108n 100p 100p 1 2)
Rsel23 selsrc23 sel23 200
Vsel24 selsrc24 0 pulse(0 {vdd} 112.5n 100p 100p 1 2)
Rsel24 selsrc24 sel24 200
Vsel25 selsrc25 0 pulse(0 {vdd} 117n 100p 100p 1 2)
Rsel25 selsrc25 sel25 200
Vsel26 selsrc26 0 pulse(0 {vdd} 121.5n 100p 100p 1 2)
Rsel26 selsrc26 sel26 200
Vsel27 selsrc27 0 pulse(0 {vdd} 126n 100p 100p 1 2)
Rsel27 selsrc27 sel27 200
Vsel28 selsrc28 0 pulse(0 {vdd} 130.5n 100p 100p 1 2)
Rsel28 selsrc28 sel28 200
Vsel29 selsrc29 0 pulse(0 {vdd} 135n 100p 100p 1 2)
Rsel29 selsrc29 sel29 200
Vsel30 selsrc30 0 pulse(0 {vdd} 139.5n 100p 100p 1 2)
Rsel30 selsrc30 sel30 200
Vsel31 selsrc31 0 pulse(0 {vdd} 144n 100p 100p 1 2)
Rsel31 selsrc31 sel31 200
Vsel32 selsrc32 0 pulse(0 {vdd} 148.5n 100p 100p 1 2)
Rsel32 selsrc32 sel32 200
Vsel33 selsrc33 0 pulse(0 {vdd} 153n 100p 100p 1 2)
Rsel33 selsrc33 sel33 200
Vsel34 selsrc34 0 pulse(0 {vdd} 157.5n 100p 100p 1 2)
Rsel34 selsrc34 sel34 200
Vsel35 selsrc35 0 pulse(0 {vdd} 162n 100p 100p 1 2)
Rsel35 selsrc35 sel35 200
Vsel36 selsrc36 0 pulse(0 {vdd} 166.5n 100p 100p 1 2)
Rsel36 selsrc36 sel36 200
Vsel37 selsrc37 0 pulse(0 {vdd} 171n 100p 100p 1 2)
Rsel37 selsrc37 sel37 200
Vsel38 selsrc38 0 pulse(0 {vdd} 175.5n 100p 100p 1 2)
Rsel38 selsrc38 sel38 200
Vsel39 selsrc39 0 pulse(0 {vdd} 180n 100p 100p 1 2)
Rsel39 selsrc39 sel39 200
Vsel40 selsrc40 0 pulse(0 {vdd} 184.5n 100p 100p 1 2)
Rsel40 selsrc40 sel40 200
Vsel41 selsrc41 0 pulse(0 {vdd} 189n 100p 100p 1 2)
Rsel41 selsrc41 sel41 200
Vsel42 selsrc42 0 pulse(0 {vdd} 193.5n 100p 100p 1 2)
Rsel42 selsrc42 sel42 200
Vsel43 selsrc43 0 pulse(0 {vdd} 198n 100p 100p 1 2)
Rsel43 selsrc43 sel43 200
Vsel44 selsrc44 0 pulse(0 {vdd} 202.5n 100p 100p 1 2)
Rsel44 selsrc44 sel44 200
Vsel45 selsrc45 0 pulse(0 {vdd} 207n 100p 100p 1 2)
Rsel45 selsrc45 sel45 200
Vsel46 selsrc46 0 pulse(0 {vdd} 211.5n 100p 100p 1 2)
Rsel46 selsrc46 sel46 200
Vsel47 selsrc47 0 pulse(0 {vdd} 216n 100p 100p 1 2)
Rsel47 selsrc47 sel47 200

* DEVICE UNDER TEST
X1 in out outb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 vdd vss
+ dline

* LOADS
* sampler pair ck and ckb: 20 fF inverters, demux ck: 10 fF inverter (charge over swing at tt)
XMckn cks out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
XMckp cks out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
XMdmn ckd out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
XMdmp ckd out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.5 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
XMckbn ckbs outb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
XMckbp ckbs outb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
* about 70 um of met2 from out to the sampler pair and the demux, 50 um from outb, 0.15 fF/um
Cwout out 0 10f
Cwoutb outb 0 8f

.control
* A 12 ps step limit keeps every code step within 0.5 ps of a run at reltol=1e-4 and 10 ps.
tran 12p 220.5n

let vh = 0.5*mean(v(vdd))
let v10 = 0.2*vh
let v90 = 1.8*vh
let failed = 0

* DELAYS AT EVERY CODE
* Slot c starts at c*4.5 ns. The second pulse gives the burst delays, the first one the first-edge delay.
let stepmax = 0
let reversals = 0
let dcdmax = 0
let skewmax = 0
let firstmax = -1000
let firstcentre = -1000
let widthmin = 1000
let i = 0
while i le 48
  let t0 = i*4.5e-9
  let inr1 = -1
  let inf1 = -1
  let inr2 = -1
  let inf2 = -1
  let outr1 = -1
  let outf1 = -1
  let outr2 = -1
  let outf2 = -1
  let outbf2 = -1
  let outbr2 = -1
  meas tran inr1 when v(in)=$&vh rise=1 td=$&t0 > /dev/null
  meas tran inf1 when v(in)=$&vh fall=1 td=$&t0 > /dev/null
  meas tran inr2 when v(in)=$&vh rise=2 td=$&t0 > /dev/null
  meas tran inf2 when v(in)=$&vh fall=2 td=$&t0 > /dev/null
  meas tran outr1 when v(out)=$&vh rise=1 td=$&t0 > /dev/null
  meas tran outf1 when v(out)=$&vh fall=1 td=$&t0 > /dev/null
  meas tran outr2 when v(out)=$&vh rise=2 td=$&t0 > /dev/null
  meas tran outf2 when v(out)=$&vh fall=2 td=$&t0 > /dev/null
  meas tran outbf2 when v(outb)=$&vh fall=2 td=$&t0 > /dev/null
  meas tran outbr2 when v(outb)=$&vh rise=2 td=$&t0 > /dev/null
  let rise = (outr2 - inr2)*1e12
  let fall = (outf2 - inf2)*1e12
  let riseb = (outbf2 - inr2)*1e12
  let fallb = (outbr2 - inf2)*1e12
  let first = (outr1 - inr1)*1e12
  let width = (outf1 - outr1)*1e12
  let lowest = inr1
  if inf1 lt lowest
    let lowest = inf1
  end
  if inr2 lt lowest
    let lowest = inr2
  end
  if inf2 lt lowest
    let lowest = inf2
  end
  if outr1 lt lowest
    let lowest = outr1
  end
  if outf1 lt lowest
    let lowest = outf1
  end
  if outr2 lt lowest
    let lowest = outr2
  end
  if outf2 lt lowest
    let lowest = outf2
  end
  if outbf2 lt lowest
    let lowest = outbf2
  end
  if outbr2 lt lowest
    let lowest = outbr2
  end
  let delays = rise
  if fall lt delays
    let delays = fall
  end
  if riseb lt delays
    let delays = riseb
  end
  if fallb lt delays
    let delays = fallb
  end
  if first lt delays
    let delays = first
  end
  let longest = rise
  if fall gt longest
    let longest = fall
  end
  if riseb gt longest
    let longest = riseb
  end
  if fallb gt longest
    let longest = fallb
  end
  if first gt longest
    let longest = first
  end
* a missing crossing, a lost first pulse or an edge taken from the wrong pulse fails the code
  let codefail = 0
  if lowest lt 0
    let codefail = 1
  else
    if delays le 0
      let codefail = 1
    end
    if longest gt 2500
      let codefail = 1
    end
    if width le 0
      let codefail = 1
    end
    if width ge 1000
      let codefail = 1
    end
  end
  let failed = failed + codefail
  let spread = abs(rise - fall)
  if abs(riseb - fallb) gt spread
    let spread = abs(riseb - fallb)
  end
  if spread gt dcdmax
    let dcdmax = spread
  end
  let skew = abs(rise - riseb)
  if abs(fall - fallb) gt skew
    let skew = abs(fall - fallb)
  end
  if skew gt skewmax
    let skewmax = skew
  end
  if first - rise gt firstmax
    let firstmax = first - rise
  end
  if width lt widthmin
    let widthmin = width
  end
  if i eq 0
    let rise0 = rise
    let fall0 = fall
  else
    let steprise = rise - riselast
    let stepfall = fall - falllast
    if steprise gt stepmax
      let stepmax = steprise
    end
    if stepfall gt stepmax
      let stepmax = stepfall
    end
    if steprise le 0
      let reversals = reversals + 1
    else
      if stepfall le 0
        let reversals = reversals + 1
      else
        if riseb - risebl le 0
          let reversals = reversals + 1
        else
          if fallb - fallbl le 0
            let reversals = reversals + 1
          end
        end
      end
    end
  end
* centring uses up to about 400 ps of added delay
  if rise - rise0 le 400
    if first - rise gt firstcentre
      let firstcentre = first - rise
    end
  end
  let riselast = rise
  let falllast = fall
  let risebl = riseb
  let fallbl = fallb
  if codefail eq 0
    echo "delay_rise_$&i = $&rise"
    echo "delay_fall_$&i = $&fall"
  end
  let i = i + 1
end

* NODE TIME CONSTANTS AND OUTPUT EDGES AT THE TOP CODE
* 10-90% times of the last pulse, a time constant taken as the 10-90% time over 2.2.
* The first pulse may not reach 90% on n8 at ss, so the crossings are counted from the end.
let t0 = 48*4.5e-9
let taumax = 0
let j = 1
while j le 8
  let up = -1
  let down = -1
  meas tran up trig v(x1.n$&j) val=$&v10 rise=last targ v(x1.n$&j) val=$&v90 rise=last > /dev/null
  meas tran down trig v(x1.n$&j) val=$&v90 fall=last targ v(x1.n$&j) val=$&v10 fall=last > /dev/null
  if up le 0
    let failed = failed + 1
  end
  if down le 0
    let failed = failed + 1
  end
  if up gt taumax
    let taumax = up
  end
  if down gt taumax
    let taumax = down
  end
  let j = j + 1
end
let taumax = taumax/2.2*1e12
let edgemax = 0
let edge = -1
meas tran edge trig v(out) val=$&v10 rise=2 td=$&t0 targ v(out) val=$&v90 rise=2 td=$&t0 > /dev/null
if edge le 0
  let failed = failed + 1
end
let edgemax = edge
let edge = -1
meas tran edge trig v(out) val=$&v90 fall=2 td=$&t0 targ v(out) val=$&v10 fall=2 td=$&t0 > /dev/null
if edge le 0
  let failed = failed + 1
end
if edge gt edgemax
  let edgemax = edge
end
let edge = -1
meas tran edge trig v(outb) val=$&v10 rise=2 td=$&t0 targ v(outb) val=$&v90 rise=2 td=$&t0 > /dev/null
if edge le 0
  let failed = failed + 1
end
if edge gt edgemax
  let edgemax = edge
end
let edge = -1
meas tran edge trig v(outb) val=$&v90 fall=2 td=$&t0 targ v(outb) val=$&v10 fall=2 td=$&t0 > /dev/null
if edge le 0
  let failed = failed + 1
end
if edge gt edgemax
  let edgemax = edge
end
let edgemax = edgemax*1e12

* FIGURES
if failed eq 0
  let code0 = 0.5*(rise0 + fall0)
  let span = riselast - rise0
  if falllast - fall0 lt span
    let span = falllast - fall0
  end
  echo "code0_ps = $&code0"
  echo "span_ps = $&span"
  echo "step_max_ps = $&stepmax"
  echo "reversals = $&reversals"
  echo "dcd_max_ps = $&dcdmax"
  echo "skew_max_ps = $&skewmax"
  echo "first_edge_max_ps = $&firstmax"
  echo "first_edge_centre_ps = $&firstcentre"
  echo "first_width_min_ps = $&widthmin"
  echo "tau_max_ps = $&taumax"
  echo "edge_max_ps = $&edgemax"
else
  echo "measure_failures = $&failed"
end
.endc

.end
