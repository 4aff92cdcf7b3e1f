dqdly gain, bandwidth, delay, common mode, current and calibration offset

.param rdq=48

* SUPPLIES
* vdd feeds dqdly alone, so its current is the block's own
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vq vq 0 {vddq}

* REFERENCE, 5 kohm ladder with 2 pF of decoupling
Rr1 vq ref 10k
Rr2 ref 0 10k
Cr ref 0 2p

* DQ, 64 bits of PRBS7 at 2 Gb/s with 50 ps edges after 1 ns at mid-rail
Vdq dq0 0 dc {vddq/2} ac 1 pwl(0 {vddq/2} 1n {vddq/2} 1.05n 0 4.00n 0 4.05n {vddq} 4.50n {vddq}
+ 4.55n 0 7.00n 0 7.05n {vddq} 8.00n {vddq} 8.05n 0 10.00n 0 10.05n {vddq} 10.50n {vddq} 10.55n 0
+ 11.00n 0 11.05n {vddq} 11.50n {vddq} 11.55n 0 13.00n 0 13.05n {vddq} 15.00n {vddq} 15.05n 0
+ 16.00n 0 16.05n {vddq} 16.50n {vddq} 16.55n 0 18.00n 0 18.05n {vddq} 18.50n {vddq} 18.55n 0
+ 19.00n 0 19.05n {vddq} 20.00n {vddq} 20.05n 0 21.00n 0 21.05n {vddq} 22.50n {vddq} 22.55n 0
+ 23.00n 0 23.05n {vddq} 23.50n {vddq} 23.55n 0 24.00n 0 24.05n {vddq} 24.50n {vddq} 24.55n 0
+ 25.50n 0 25.55n {vddq} 28.00n {vddq} 28.05n 0 28.50n 0 28.55n {vddq} 29.00n {vddq} 29.05n 0
+ 31.00n 0 31.05n {vddq} 32.50n {vddq} 32.55n 0)
Rdq dq0 pad {rdq}
Cpad pad 0 200f
Vin pad dq 0

* CAL, logic input through 200 ohm
Vcal cal0 0 0
Rcal cal0 cal 200

* DEVICE UNDER TEST
X1 dq ref cal outp outn vdd 0 dqdly

* LOAD, the sampler pair with its clocks running
Vck ck0 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
Rck ck0 ck 50
Vckb ckb0 0 pulse({vdd} 0 1n 40p 40p 460p 1n)
Rckb ckb0 ckb 50
X2 outp outn ck ckb 0 0 0 0 0 0 0 0 0 0 qr qf vdds 0 sampler_pair
Cqr qr 0 10f
Cqf qf 0 10f

* differential nodes for the crossing measures
Bdin din 0 v=v(dq)-v(ref)
Bdout dout 0 v=v(outp)-v(outn)
Bd3 d3 0 v=v(x1.s3p)-v(x1.s3n)
Bd4 d4 0 v=v(x1.s4p)-v(x1.s4n)

* constants read back by the control block
Vkvdd k_vdd 0 {vdd}

.control
set noaskquit

* OPERATING POINT AND AC
op
let kv = v(k_vdd)
set kvdd = "$&kv"
let out_cm_mv = 1e3*(v(outp)+v(outn))/2
let idd_ua = -1e6*i(vdd)
print out_cm_mv idd_ua
ac dec 40 1meg 30g
let g = (v(outp)-v(outn))/(v(dq)-v(ref))
let gi = (v(x1.s3p)-v(x1.s3n))/(v(x1.s2p)-v(x1.s2n))
let gl = (v(outp)-v(outn))/(v(x1.s14p)-v(x1.s14n))
let gain = -1
let bw = -1
let gs = -1
let bws = -1
let gz = -1
let bwl = -1
let cq = -1
meas ac gain find vm(g) at=1meg
meas ac gs find vm(gi) at=1meg
meas ac gz find vm(gl) at=1meg
let g3 = gain/sqrt(2)
let gs3 = gs/sqrt(2)
let gz3 = gz/sqrt(2)
meas ac bw when vm(g)=$&g3 fall=1
meas ac bws when vm(gi)=$&gs3 fall=1
meas ac bwl when vm(gl)=$&gz3 fall=1
let cinv = imag(i(vin)/v(dq))/(2*pi*frequency)
meas ac cq find cinv at=100meg
if (gain gt 0) and (bw gt 0) and (gs gt 0) and (bws gt 0) and (gz gt 0) and (bwl gt 0) and (cq gt 0)
  let bw_ghz = bw/1e9
  let stage_bw_ghz = bws/1e9
  let last_bw_ghz = bwl/1e9
  let stage_gain = gs
  let cin_dq_ff = 1e15*cq
  print gain bw_ghz stage_gain stage_bw_ghz last_bw_ghz cin_dq_ff
  set gainv = "$&gain"
  set gainok = 1
else
  set gainok = 0
  echo "dqdly: an ac measure failed"
end

* DELAY, 13 rising and 13 falling data edges after 2 ns
tran 5p 34n 0 20p
let nx = 0
let sum = 0
let mn = 1
let mx = 0
let sums = 0
let k = 1
while k le 26
  let e = floor((k+1)/2)
  let ti = -1
  let to = -1
  let t3 = -1
  let t4 = -1
  if k % 2
    meas tran ti when v(din)=0 rise=$&e td=2n
  else
    meas tran ti when v(din)=0 fall=$&e td=2n
  end
  if ti gt 0
    if k % 2
      meas tran to when v(dout)=0 rise=1 td=$&ti
      meas tran t3 when v(d3)=0 rise=1 td=$&ti
    else
      meas tran to when v(dout)=0 fall=1 td=$&ti
      meas tran t3 when v(d3)=0 fall=1 td=$&ti
    end
  end
  if t3 gt 0
    if k % 2
      meas tran t4 when v(d4)=0 rise=1 td=$&t3
    else
      meas tran t4 when v(d4)=0 fall=1 td=$&t3
    end
  end
  if (ti gt 0) and (to gt ti) and (to lt ti+1n) and (t3 gt 0) and (t4 gt t3) and (t4 lt t3+0.3n)
    let nx = nx+1
    let sum = sum+to-ti
    let sums = sums+t4-t3
    let mn = min(mn, to-ti)
    let mx = max(mx, to-ti)
  end
  let k = k+1
end
if nx eq 26
  let delay_ps = 1e12*sum/nx
  let delay_min_ps = 1e12*mn
  let delay_max_ps = 1e12*mx
  let delay_stage_ps = 1e12*sums/nx
  let delay_edges = nx
  print delay_ps delay_min_ps delay_max_ps delay_stage_ps delay_edges
else
  echo "dqdly: $&nx of 26 delay measures succeeded"
end

* EYE AT THE SAMPLERS, bits 4 to 63 read at their centres plus the measured delay
if nx eq 26
  let one_min = 10
  let zero_max = -10
  let bits = 0
  let kb = 4
  while kb lt 64
    let tin = 1.275e-9 + kb*0.5e-9
    let tout = tin + delay_ps*1e-12
    let vi = 0
    let vo = -100
    meas tran vi find v(din) at=$&tin
    meas tran vo find v(dout) at=$&tout
    if (vi ne 0) and (vo gt -10)
      let bits = bits + 1
      if vi gt 0
        let one_min = min(one_min, vo)
      else
        let zero_max = max(zero_max, vo)
      end
    end
    let kb = kb + 1
  end
  if bits eq 60
    let eye_mv = 1e3*(one_min - zero_max)
    let eye_one_mv = 1e3*one_min
    let eye_zero_mv = 1e3*zero_max
    print eye_mv eye_one_mv eye_zero_mv
  else
    echo "dqdly: $&bits of 60 eye samples taken"
  end
end

* OFFSET WITH CAL HIGH, nobody drives the pad
alter vcal dc = $kvdd
alter rdq = 1e9
op
if $gainok
  let offset_cal_mv = 1e3*(v(outp)-v(outn))/$gainv
  print offset_cal_mv
end
.endc
.end
