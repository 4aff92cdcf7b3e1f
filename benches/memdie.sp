memdie: memory-die driver on one strobe leg with its pads
.include benches/channel.sp
.include benches/memdrv.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddq vq 0 {vddq}
Vlogic logic_hi 0 {vdd}
Vmid mid 0 {vddq/2}

* ON RESISTANCE, PAD HELD AT 0.2 V
Rpu_d logic_hi pu_d 200
Rpu_oe logic_hi pu_oe 200
Xpu pu_d pu_oe pu_pad vq vdd 0 memdrv
Vpu_pad pu_pad 0 0.2

Rpd_d 0 pd_d 200
Rpd_oe logic_hi pd_oe 200
Xpd pd_d pd_oe pd_pad vq vdd 0 memdrv
Vpd_pad pd_pad 0 0.2

* HIGH IMPEDANCE, DRIVER WITH ITS PAD, PAD HELD AT vss AND AT vddq
Rlo_d logic_hi lo_d 200
Rlo_oe 0 lo_oe 200
Xlo lo_d lo_oe lo_pad vq vdd 0 memdrv
Xlo_esd lo_pad vq 0 pad
Vlo_pad lo_pad 0 0

Rhi_d 0 hi_d 200
Rhi_oe 0 hi_oe 200
Xhi hi_d hi_oe hi_pad vq vdd 0 memdrv
Xhi_esd hi_pad vq 0 pad
Vhi_pad hi_pad 0 {vddq}

* LOGIC SOURCES
* oe enables at 0.5 ns into a held low, d rises at 3 ns and falls at 6 ns.
Vd d_src 0 pwl(0 0 3n 0 3.1n {vdd} 6n {vdd} 6.1n 0)
Voe oe_src 0 pwl(0 0 0.5n 0 0.6n {vdd})

* ONE LINE WITH A PAD AT EACH END
Rd d_src tx_d 200
Roe oe_src tx_oe 200
Xtx tx_d tx_oe near vq vdd 0 memdrv
Xnear_esd near vq 0 pad
Xline near far chan1
Xfar_esd far vq 0 pad

* 50 OHM LOAD TO vddq/2, DRIVER EDGE ALONE
Rterm_d d_src term_d 200
Rterm_oe oe_src term_oe 200
Xterm term_d term_oe term vq vdd 0 memdrv
Xterm_esd term vq 0 pad
Rterm term mid 50

* SMALL SIGNAL AT 0.2 V, PAD ALONE AND LINE WITH PADS
Vcap_pad cap_pad 0 dc 0.2 ac 1
Xcap_pad cap_pad vq 0 pad
Vcap_line cap_near 0 dc 0.2 ac 1
Xcap_near cap_near vq 0 pad
Xcap_line cap_near cap_far chan1
Xcap_far cap_far vq 0 pad

.control
set num_threads=1

* DC FIGURES
op
let ron_pu = (v(vq) - 0.2) / i(vpu_pad)
let ron_pd = 0.2 / (-i(vpd_pad))
let leak_low_na = abs(i(vlo_pad)) * 1e9
let leak_high_na = abs(i(vhi_pad)) * 1e9
let leak_na = leak_high_na + (leak_low_na - leak_high_na) * (leak_low_na gt leak_high_na)
echo "ron_pu = $&ron_pu"
echo "ron_pd = $&ron_pd"
echo "leak_na = $&leak_na"

* EDGES
* Thresholds are 20 and 80% of the swing settled at 2.9 and 5.9 ns.
tran 0.5p 8n 0 2p
let logic_mid = 0.5 * v(vdd)[0]
foreach node far near term
  meas tran level_low find v($node) at=2.9n
  meas tran level_high find v($node) at=5.9n
  let level_20 = level_low + 0.2 * (level_high - level_low)
  let level_50 = level_low + 0.5 * (level_high - level_low)
  let level_80 = level_low + 0.8 * (level_high - level_low)
  meas tran edge_rise trig v($node) val=$&level_20 td=2.9n rise=1 targ v($node) val=$&level_80 td=2.9n rise=1
  meas tran edge_fall trig v($node) val=$&level_80 td=5.9n fall=1 targ v($node) val=$&level_20 td=5.9n fall=1
  meas tran delay_rise trig v(d_src) val=$&logic_mid td=2.9n rise=1 targ v($node) val=$&level_50 td=2.9n rise=1
  meas tran delay_fall trig v(d_src) val=$&logic_mid td=5.9n fall=1 targ v($node) val=$&level_50 td=5.9n fall=1
  let {$node}_rise_ps = edge_rise * 1e12
  let {$node}_fall_ps = edge_fall * 1e12
  let {$node}_swing_mv = (level_high - level_low) * 1e3
  let {$node}_skew_ps = (delay_rise - delay_fall) * 1e12
end
let rise_ps = far_rise_ps
let fall_ps = far_fall_ps
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "far_swing_mv = $&far_swing_mv"
echo "far_skew_ps = $&far_skew_ps"
echo "pad_rise_ps = $&near_rise_ps"
echo "pad_fall_ps = $&near_fall_ps"
echo "term_rise_ps = $&term_rise_ps"
echo "term_fall_ps = $&term_fall_ps"
echo "term_skew_ps = $&term_skew_ps"

* CAPACITANCE
ac lin 1 10meg 10meg
let pad_cap_ff = -imag(i(vcap_pad)) / (2 * pi * 10e6) * 1e15
let line_cap_ff = -imag(i(vcap_line)) / (2 * pi * 10e6) * 1e15
echo "pad_cap_ff = $&pad_cap_ff"
echo "line_cap_ff = $&line_cap_ff"
.endc
.end
