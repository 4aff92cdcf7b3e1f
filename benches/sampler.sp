sampler_pair resolve time and offset trim

.param cm=0.1 rsrc=1k csrc=15f vin=20m
.param t0=9n n0=10 s0first=96m nseg=6 s0=4m lsb=3.2m
.param ndec={n0+31*nseg}
.param tend={t0+(ndec+2)*1n}

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCKS
Vck ck0 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
Rck ck0 ck 50
Vckb ckb0 0 pulse({vdd} 0 1n 40p 40p 460p 1n)
Rckb ckb0 ckb 50

* DEVICE UNDER TEST
X1 inp inn ck ckb tr0 tr1 tr2 tr3 tr4 tf0 tf1 tf2 tf3 tf4 qr qf vdd 0 sampler_pair

* DEMUX INPUT LOADS
XLrp lr qr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XLrn lr qr 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
XLfp lf qf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XLfn lf qf 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
Cwr qr 0 5f
Cwf qf 0 5f

* INPUT
* Before t0 the input is +-20 mV and flips 250 ps after every rising clock
* edge, so both samplers change their decision every cycle. From t0 sampler R
* sees sr around the rising edges and sampler F sees sf around the falling ones.
Vd d 0 pulse({-vin} {vin} 0.25n 30p 30p 970p 2n)
Vph ph 0 pwl(0 0 {t0-0.6n} 0 {t0-0.58n} 1)
Vmux mux 0 pulse(0 1 0.75n 20p 20p 480p 1n)
Bdiff vd 0 v=(1-v(ph))*v(d)+v(ph)*(v(mux)*v(sr)+(1-v(mux))*v(sf))
Bp ip 0 v={cm}+v(vd)/2
Bn in 0 v={cm}-v(vd)/2
Rp ip inp {rsrc}
Rn in inn {rsrc}
Cp inp 0 {csrc}
Cn inn 0 {csrc}

* SEARCH SCHEDULE
* Each sampler has its own integrator (sr, sf) that moves by a halving step
* after every decision it makes, a successive-approximation search for its
* threshold at the current code. Decision k belongs to segment segof(k). Segment 0 is code -15,
* segments 1 to 15 are -14 to -0, segment 16 is +0 and segments 17 to 31 are
* +1 to +15. After the last decision of a segment the integrator also jumps by
* the expected step to the next code. Decision counts carry rounding noise in
* the expression evaluator, so every integer test has half a count of margin.
.func segof(k) {k<-0.5 ? -1 : (k<n0-0.5 ? 0 : min(31, 1+floor((k-n0)/nseg+1e-6)))}
.func islast(k) {k<n0-0.5 ? abs(k-n0+1)<0.5 : abs(k-n0-nseg*floor((k-n0)/nseg+1e-6)-nseg+1)<0.5}
.func stepof(k) {(k<n0-0.5 ? s0first : s0)/pow(2,(k<n0-0.5 ? k : k-n0-nseg*floor((k-n0)/nseg+1e-6))+1)}
.func jumpto(j) {(abs(j-16)<0.5 || j>31.5) ? 0 : lsb}
.func magof(j) {j<-0.5 ? 0 : (j<15.5 ? 15-j : j-16)}
.func sgnof(j) {(j>-0.5 && j<15.5) ? 1 : 0}
.func bit(m,b) {floor(m/pow(2,b)+1e-6)-2*floor(m/pow(2,b+1)+1e-6)}
.func kr(t) {floor((t-t0)/1n+1e-6)}
.func kf(t) {floor((t-t0-0.5n)/1n+1e-6)}

* integration windows, 180 ps flat with 10 ps edges, after each decision
Vwr wr 0 pulse(0 1 {t0+0.495n} 10p 10p 180p 1n)
Vwf wf 0 pulse(0 1 {t0+0.995n} 10p 10p 180p 1n)

* integrators
Csr sr 0 1p
Rsr sr 0 1g
Csf sf 0 1p
Rsf sf 0 1g
Bir 0 sr i=(kr(time)>-0.5 && kr(time)<ndec-0.5) ? 1p/190p*v(wr)*(stepof(kr(time))*(1-2*v(qr)/{vdd})+(islast(kr(time)) ? jumpto(segof(kr(time))+1) : 0)) : 0
Bif 0 sf i=(kf(time)>-0.5 && kf(time)<ndec-0.5) ? 1p/190p*v(wf)*(stepof(kf(time))*(1-2*v(qf)/{vdd})+(islast(kf(time)) ? jumpto(segof(kf(time))+1) : 0)) : 0

* TRIM CODES
* Each sampler gets the code of its next decision during its own reset phase,
* through 200 ohm with about 100 ps edges.
Bgr0 gr0 0 v={vdd}*bit(magof(segof(floor((time-t0-0.55n)/1n+1e-6)+1)),0)
Bgr1 gr1 0 v={vdd}*bit(magof(segof(floor((time-t0-0.55n)/1n+1e-6)+1)),1)
Bgr2 gr2 0 v={vdd}*bit(magof(segof(floor((time-t0-0.55n)/1n+1e-6)+1)),2)
Bgr3 gr3 0 v={vdd}*bit(magof(segof(floor((time-t0-0.55n)/1n+1e-6)+1)),3)
Bgr4 gr4 0 v={vdd}*sgnof(segof(floor((time-t0-0.55n)/1n+1e-6)+1))
Bgf0 gf0 0 v={vdd}*bit(magof(segof(floor((time-t0-0.05n)/1n+1e-6))),0)
Bgf1 gf1 0 v={vdd}*bit(magof(segof(floor((time-t0-0.05n)/1n+1e-6))),1)
Bgf2 gf2 0 v={vdd}*bit(magof(segof(floor((time-t0-0.05n)/1n+1e-6))),2)
Bgf3 gf3 0 v={vdd}*bit(magof(segof(floor((time-t0-0.05n)/1n+1e-6))),3)
Bgf4 gf4 0 v={vdd}*sgnof(segof(floor((time-t0-0.05n)/1n+1e-6)))
Rgr0 gr0 tr0 200
Rgr1 gr1 tr1 200
Rgr2 gr2 tr2 200
Rgr3 gr3 tr3 200
Rgr4 gr4 tr4 200
Rgf0 gf0 tf0 200
Rgf1 gf1 tf1 200
Rgf2 gf2 tf2 200
Rgf3 gf3 tf3 200
Rgf4 gf4 tf4 200
Cgr0 tr0 0 0.25p
Cgr1 tr1 0 0.25p
Cgr2 tr2 0 0.25p
Cgr3 tr3 0 0.25p
Cgr4 tr4 0 0.25p
Cgf0 tf0 0 0.25p
Cgf1 tf1 0 0.25p
Cgf2 tf2 0 0.25p
Cgf3 tf3 0 0.25p
Cgf4 tf4 0 0.25p

* constants read back by the control block
Vkt0 k_t0 0 {t0}
Vkvdd k_vdd 0 {vdd}
Vkn0 k_n0 0 {n0}
Vkns k_nseg 0 {nseg}
Vks0f k_s0first 0 {s0first}
Vks0 k_s0 0 {s0}
Vklsb k_lsb 0 {lsb}

.tran 10p {tend} 0 25p

.control
set noaskquit
run

* RESOLVE TIME
* cycles 5 and 6 of ck at code 0, R decides on the rising edges and F on the falling
let vh = v(k_vdd)[0]/2
let vhi = 0.9*v(k_vdd)[0]
let vlo = 0.1*v(k_vdd)[0]
let rr = -1
let rf = -1
let fr = -1
let ff = -1
meas tran rr trig v(ck) val=$&vh rise=5 targ v(qr) val=$&vhi rise=1 td=4.9n
meas tran rf trig v(ck) val=$&vh rise=6 targ v(qr) val=$&vlo fall=1 td=5.9n
meas tran fr trig v(ck) val=$&vh fall=6 targ v(qf) val=$&vhi rise=1 td=6.4n
meas tran ff trig v(ck) val=$&vh fall=5 targ v(qf) val=$&vlo fall=1 td=5.4n
let ok = (rr gt 0) and (rf gt 0) and (fr gt 0) and (ff gt 0) and (rr lt 1n) and (rf lt 1n) and (fr lt 1n) and (ff lt 1n)

* CLOCK PIN CAPACITANCE, charge drawn over one edge of each clock
let qck = 0
let qckb = 0
meas tran qck integ i(vck) from=4.9n to=5.45n
meas tran qckb integ i(vckb) from=4.9n to=5.45n
if (qck ne 0) and (qckb ne 0)
  let ck_cap_ff = 1e15*abs(qck)/v(k_vdd)[0]
  let ckb_cap_ff = 1e15*abs(qckb)/v(k_vdd)[0]
  print ck_cap_ff ckb_cap_ff
else
  echo "clock capacitance: a measure failed"
end
if ok
  let resolve_r_ps = max(rr, rf)*1e12
  let resolve_f_ps = max(fr, ff)*1e12
  let resolve_ps = max(resolve_r_ps, resolve_f_ps)
  print resolve_ps resolve_r_ps resolve_f_ps
else
  echo "resolve: a measure failed or q did not settle within 1 ns"
end

* TRIM THRESHOLDS
linearize v(sr) v(sf) v(k_t0) v(k_n0) v(k_nseg) v(k_s0first) v(k_s0) v(k_lsb)
let t0 = v(k_t0)[0]
let n0 = v(k_n0)[0]
let nseg = v(k_nseg)[0]
let s0first = v(k_s0first)[0]
let s0 = v(k_s0)[0]
let lsb = v(k_lsb)[0]
let dt = time[1]-time[0]
let thr = vector(32)
let thf = vector(32)
let bad = 0
let startr = 0
let startf = 0
let j = 0
while j lt 32
  if j = 0
    let klast = n0-1
    let span = s0first*(1-2^(-n0))
  else
    let klast = n0+j*nseg-1
    let span = s0*(1-2^(-nseg))
  end
  let jmp = lsb
  if j = 15
    let jmp = 0
  end
  if j = 31
    let jmp = 0
  end
  let ir = floor((t0+(klast+0.8)*1n-time[0])/dt+0.5)
  let jf = floor((t0+(klast+1.3)*1n-time[0])/dt+0.5)
  let thr[j] = v(sr)[ir]-jmp
  let thf[j] = v(sf)[jf]-jmp
  if abs(thr[j]-startr) ge span-1u
    let bad = bad+1
  end
  if abs(thf[j]-startf) ge span-1u
    let bad = bad+1
  end
  let startr = thr[j]+jmp
  let startf = thf[j]+jmp
  let j = j+1
end
if bad gt 0
  echo "trim: $&bad searches ran to the edge of their window"
else
  let stepmax = 0
  let j = 0
  while j lt 31
    let stepmax = max(stepmax, abs(thr[j+1]-thr[j]))
    let stepmax = max(stepmax, abs(thf[j+1]-thf[j]))
    let j = j+1
  end
  let trim_pos_mv = min(thr[31], thf[31])*1e3
  let trim_neg_mv = max(thr[0], thf[0])*1e3
  let trim_step_max_mv = stepmax*1e3
  let trim_zero_mv = max(abs(thr[16]), abs(thf[16]))*1e3
  let trim_lsb_mv = (trim_pos_mv-trim_neg_mv)/30
  print trim_pos_mv trim_neg_mv trim_step_max_mv trim_zero_mv trim_lsb_mv
end
.endc
.end
