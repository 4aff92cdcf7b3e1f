drv: predrv and drv on-resistance, pad capacitance, leakage and gate timing

VDD vdd 0 {vdd}
VDDQ vddq 0 {vddq}

* PULL-UP ON, PAD HELD AT VDDQ/2
VDHI dhi_src 0 {vdd}
RDHI dhi_src dhi 200
VOEHI oehi_src 0 {vdd}
ROEHI oehi_src oehi 200
XPREHI dhi oehi puhi pdhi vdd 0 predrv
XDRVHI puhi pdhi padhi vddq 0 drv
VPADHI padhi 0 {vddq/2}

* PULL-DOWN ON, PAD HELD AT VDDQ/2
VDLO dlo_src 0 0
RDLO dlo_src dlo 200
VOELO oelo_src 0 {vdd}
ROELO oelo_src oelo 200
XPRELO dlo oelo pulo pdlo vdd 0 predrv
XDRVLO pulo pdlo padlo vddq 0 drv
VPADLO padlo 0 {vddq/2}

* HIGH IMPEDANCE, PAD SWEPT
VDOFF doff_src 0 {vdd}
RDOFF doff_src doff 200
VOEOFF oeoff_src 0 0
ROEOFF oeoff_src oeoff 200
XPREOFF doff oeoff puoff pdoff vdd 0 predrv
XDRVOFF puoff pdoff padoff vddq 0 drv
VPADOFF padoff 0 dc {vddq/2} ac 1

* SWITCHING INTO 1.2 PF
* oe rises at 0.5 ns, d toggles every 1 ns from 2 ns, edges 100 ps through 200 ohm
VDSW dsw_src 0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0 6n 0)
RDSW dsw_src dsw 200
VOESW oesw_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
ROESW oesw_src oesw 200
XPRESW dsw oesw pusw pdsw vdd 0 predrv
XDRVSW pusw pdsw padsw vddq 0 drv
XCLOAD padsw 0 sky130_fd_pr__cap_mim_m3_1 W=24.3 L=24.3 MF=1 m=1

.control
set wr_singlescale

* ON-RESISTANCE
op
let supply = v(vdd)
let supplyq = v(vddq)
let half = supply / 2
let step = supplyq / 20
set supplyq = "$&supplyq"
set half = "$&half"
set step = "$&step"
let ron_pu = (v(vddq) - v(padhi)) / i(vpadhi)
let ron_pd = v(padlo) / (-i(vpadlo))
let mismatch = 100 * abs(ron_pu - ron_pd) / ((ron_pu + ron_pd) / 2)
echo "ron_pu_ohm = $&ron_pu"
echo "ron_pd_ohm = $&ron_pd"
echo "mismatch_pct = $&mismatch"

* PAD CAPACITANCE, DRIVER OFF
ac lin 1 10meg 10meg
let cpad = -imag(i(vpadoff)) / (2 * pi * 10e6) * 1e15
echo "cpad_off_ff = $&cpad"

* HIGH-IMPEDANCE LEAKAGE
dc vpadoff 0 $supplyq $step
let leak = vecmax(abs(i(vpadoff))) * 1e9
echo "leak_hiz_na = $&leak"

* GATE TIMING
tran 1p 6n
meas tran tpu_rise trig v(dsw) val=$half rise=2 targ v(pusw) val=$half rise=2
meas tran tpd_fall trig v(dsw) val=$half rise=2 targ v(pdsw) val=$half fall=2
meas tran tpu_fall trig v(dsw) val=$half fall=1 targ v(pusw) val=$half fall=1
meas tran tpd_rise trig v(dsw) val=$half fall=1 targ v(pdsw) val=$half rise=2
meas tran qd integ i(vdsw) from=2n to=2.9n
meas tran qoe integ i(voesw) from=0.5n to=1.9n
let tpu_rise_ps = tpu_rise * 1e12
let tpu_fall_ps = tpu_fall * 1e12
let tpd_rise_ps = tpd_rise * 1e12
let tpd_fall_ps = tpd_fall * 1e12
let skew_on_ps = abs(tpu_rise - tpd_rise) * 1e12
let skew_off_ps = abs(tpu_fall - tpd_fall) * 1e12
let cin_d = -qd / $half / 2 * 1e15
let cin_oe = -qoe / $half / 2 * 1e15
echo "tpu_rise_ps = $&tpu_rise_ps"
echo "tpu_fall_ps = $&tpu_fall_ps"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "skew_on_ps = $&skew_on_ps"
echo "skew_off_ps = $&skew_off_ps"
echo "cin_d_ff = $&cin_d"
echo "cin_oe_ff = $&cin_oe"
.endc
.end
