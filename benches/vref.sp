vref testbench: ladder at rest, decoupling, and the taps under a strobe burst

.include benches/channel.sp
.include benches/memdrv.sp

* SUPPLIES
* The ladder has its own vddq source so that its current is measured alone.
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
Vladder vddq_ladder 0 {vddq}

* LADDER AND ITS LOADS
Xref vref bias_hi bias_lo vddq_ladder 0 vref
XMREF vdd vref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
Xrx inp inn ck bias_hi bias_lo vdd 0 strx
Iprobe 0 vref dc 0 ac 1

* MEMORY-DIE STROBE ON THE TAP RESISTORS
* High impedance to 5 ns, a 2 ns preamble, 16 cycles at 1 GHz, then high impedance from 24 ns.
Vd dsrc 0 pulse(0 {vdd} 6.975n 50p 50p 450p 1n 16)
Vdb dbsrc 0 pulse({vdd} 0 6.975n 50p 50p 450p 1n 16)
Voe oesrc 0 pwl(0n 0 4.975n 0 5.025n {vdd} 23.975n {vdd} 24.025n 0)
Rd dsrc dt 200
Rdb dbsrc dc 200
Roe oesrc oe 200
Xmt dt oe mt vddq vdd 0 memdrv
Xmc dc oe mc vddq vdd 0 memdrv
Xpmt mt vddq 0 pad
Xpmc mc vddq 0 pad
Xlt mt inp chan1
Xlc mc inn chan1
Xpt inp vddq 0 pad
Xpc inn vddq 0 pad

.control
* AT REST
op
let half_vddq = v(vddq)/2
let vref_mv = v(vref)*1e3
let vref_error_mv = (v(vref) - half_vddq)*1e3
let hi_offset_mv = (v(bias_hi) - v(vref))*1e3
let lo_offset_mv = (v(vref) - v(bias_lo))*1e3
let ladder_ua = -i(vladder)*1e6
print vref_mv vref_error_mv hi_offset_mv lo_offset_mv ladder_ua

* DECOUPLING SEEN AT VREF
ac lin 3 0.5g 1g
let vref_decap_pf = 1/(2*pi*real(frequency[2])*abs(v(vref)[2]))*1e12
print vref_decap_pf

* TAPS AND VREF UNDER A BURST
tran 2p 50n
meas tran ref_rest avg v(vref) from=2n to=4.9n
meas tran hi_rest avg v(bias_hi) from=2n to=4.9n
meas tran lo_rest avg v(bias_lo) from=2n to=4.9n
meas tran hi_min min v(bias_hi) from=5n to=30n
meas tran lo_max max v(bias_lo) from=5n to=30n
meas tran ref_min min v(vref) from=5n to=50n
meas tran ref_max max v(vref) from=5n to=50n
let tap_droop_mv = max(hi_rest - hi_min, lo_max - lo_rest)*1e3
let vref_burst_mv = max(ref_rest - ref_min, ref_max - ref_rest)*1e3
meas tran ref_end avg v(vref) from=48n to=50n
let vref_return_mv = (ref_end - ref_rest)*1e3
print tap_droop_mv vref_burst_mv vref_return_mv
.endc
.end
