strx testbench: memory-die strobe through the interposer channel, idle bias from vref

.include benches/channel.sp
.include benches/memdrv.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* MEMORY-DIE STROBE
* High impedance to 5 ns, a 2 ns preamble (DQS_t low), 16 cycles at 1 GHz from 7 ns,
* low until the driver returns to high impedance at 24 ns, then idle to 60 ns.
Vd dsrc 0 pwl(
+ 0n 0 6.975n 0 7.025n {vdd} 7.475n {vdd} 7.525n 0 7.975n 0
+ 8.025n {vdd} 8.475n {vdd} 8.525n 0 8.975n 0 9.025n {vdd} 9.475n {vdd}
+ 9.525n 0 9.975n 0 10.025n {vdd} 10.475n {vdd} 10.525n 0 10.975n 0
+ 11.025n {vdd} 11.475n {vdd} 11.525n 0 11.975n 0 12.025n {vdd} 12.475n {vdd}
+ 12.525n 0 12.975n 0 13.025n {vdd} 13.475n {vdd} 13.525n 0 13.975n 0
+ 14.025n {vdd} 14.475n {vdd} 14.525n 0 14.975n 0 15.025n {vdd} 15.475n {vdd}
+ 15.525n 0 15.975n 0 16.025n {vdd} 16.475n {vdd} 16.525n 0 16.975n 0
+ 17.025n {vdd} 17.475n {vdd} 17.525n 0 17.975n 0 18.025n {vdd} 18.475n {vdd}
+ 18.525n 0 18.975n 0 19.025n {vdd} 19.475n {vdd} 19.525n 0 19.975n 0
+ 20.025n {vdd} 20.475n {vdd} 20.525n 0 20.975n 0 21.025n {vdd} 21.475n {vdd}
+ 21.525n 0 21.975n 0 22.025n {vdd} 22.475n {vdd} 22.525n 0)
Vdb dbsrc 0 pwl(
+ 0n {vdd} 6.975n {vdd} 7.025n 0 7.475n 0 7.525n {vdd} 7.975n {vdd}
+ 8.025n 0 8.475n 0 8.525n {vdd} 8.975n {vdd} 9.025n 0 9.475n 0
+ 9.525n {vdd} 9.975n {vdd} 10.025n 0 10.475n 0 10.525n {vdd} 10.975n {vdd}
+ 11.025n 0 11.475n 0 11.525n {vdd} 11.975n {vdd} 12.025n 0 12.475n 0
+ 12.525n {vdd} 12.975n {vdd} 13.025n 0 13.475n 0 13.525n {vdd} 13.975n {vdd}
+ 14.025n 0 14.475n 0 14.525n {vdd} 14.975n {vdd} 15.025n 0 15.475n 0
+ 15.525n {vdd} 15.975n {vdd} 16.025n 0 16.475n 0 16.525n {vdd} 16.975n {vdd}
+ 17.025n 0 17.475n 0 17.525n {vdd} 17.975n {vdd} 18.025n 0 18.475n 0
+ 18.525n {vdd} 18.975n {vdd} 19.025n 0 19.475n 0 19.525n {vdd} 19.975n {vdd}
+ 20.025n 0 20.475n 0 20.525n {vdd} 20.975n {vdd} 21.025n 0 21.475n 0
+ 21.525n {vdd} 21.975n {vdd} 22.025n 0 22.475n 0 22.525n {vdd})
Voe oesrc 0 pwl(0n 0 4.975n 0 5.025n {vdd} 23.975n {vdd} 24.025n 0)
Rd dsrc dt 200
Rdb dbsrc dc 200
Roe oesrc oe 200
Xmt dt oe mt vddq vdd 0 memdrv
Xmc dc oe mc vddq vdd 0 memdrv

* CHANNEL, ONE LINE PER LEG
Xpmt mt vddq 0 pad
Xpmc mc vddq 0 pad
Xlt mt inp chan1
Xlc mc inn chan1
Xpt inp vddq 0 pad
Xpc inn vddq 0 pad

* RECEIVER WITH ITS BIAS AND LOAD
Xref vref bias_hi bias_lo vddq 0 vref
Xrx inp inn ck bias_hi bias_lo vdd 0 strx
Ven ensrc 0 {vdd}
Ren ensrc en 200
Vrst rstsrc 0 {vdd}
Rrst rstsrc rstn 200
Xgate ck en rstn gout glvl vdd 0 gate
XLN goutb gout 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1 m=1
XLP goutb gout vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1

.control
tran 2p 60n
meas tran vddv avg v(vdd) from=1n to=2n
let half = vddv/2
let diff = v(inp) - v(inn)

* DELAY FROM THE PAD CROSSING, MEAN OF BURST EDGES 4 TO 13
let sum_rise = 0
let sum_fall = 0
let edge = 4
while edge < 14
  meas tran padr when v(inp)=v(inn) rise=$&edge
  meas tran outr when v(ck)=$&half rise=$&edge
  let fedge = edge + 1
  meas tran padf when v(inp)=v(inn) fall=$&fedge
  meas tran outf when v(ck)=$&half fall=$&fedge
  let sum_rise = sum_rise + outr - padr
  let sum_fall = sum_fall + outf - padf
  let edge = edge + 1
end
let delay_rise_ps = sum_rise/10*1e12
let delay_fall_ps = sum_fall/10*1e12
let dcd_ps = delay_rise_ps - delay_fall_ps

* IDLE AND RETURN TO IDLE
meas tran idle avg diff from=58n to=60n
let idle_diff_mv = idle*1e3
meas tran oeoff when v(oe)=$&half fall=1
let error = abs(diff - idle)
meas tran settled when error=0.01 fall=last
let settle_ns = (settled - oeoff)*1e9
meas tran outpre min v(ck) from=1n to=4.9n
meas tran outpost min v(ck) from=50n to=60n
let idle_out_v = min(outpre, outpost)

* TAPS DURING THE BURST
meas tran hi_min min v(bias_hi) from=5n to=24n
meas tran lo_max max v(bias_lo) from=5n to=24n
meas tran ref_min min v(vref) from=5n to=60n
meas tran ref_max max v(vref) from=5n to=60n
let tap_droop_mv = max((v(bias_hi)[0] - hi_min), (lo_max - v(bias_lo)[0]))*1e3
let vref_swing_mv = (ref_max - ref_min)*1e3

print delay_rise_ps delay_fall_ps dcd_ps idle_diff_mv settle_ns idle_out_v tap_droop_mv vref_swing_mv
.endc
.end
