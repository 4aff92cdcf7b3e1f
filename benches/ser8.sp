ser8: 64-bit PRBS7 through ser8, predrv and drv into the channel

.include spice/ser8.sp
.include benches/channel.sp

VDD vdd 0 {vdd}
VDDQ vddq 0 {vddq}

* CLOCKS
* 50% crossings: ck250 at 0 mod 4 ns, ck500 at 1.05 ns mod 2 ns, ck1g at 1.60 ns mod 1 ns.
* Every clock and its complement are separate sources with 50 ps edges through 50 ohm.
VCK250 ck250_src 0 pulse(0 {vdd} 3.975n 50p 50p 1950p 4n)
VCK250B ck250b_src 0 pulse({vdd} 0 3.975n 50p 50p 1950p 4n)
VCK500 ck500_src 0 pulse(0 {vdd} 1.025n 50p 50p 950p 2n)
VCK500B ck500b_src 0 pulse({vdd} 0 1.025n 50p 50p 950p 2n)
VCK1G ck1g_src 0 pulse(0 {vdd} 0.575n 50p 50p 450p 1n)
VCK1GB ck1gb_src 0 pulse({vdd} 0 0.575n 50p 50p 450p 1n)
RCK250 ck250_src ck250 50
RCK250B ck250b_src ck250b 50
RCK500 ck500_src ck500 50
RCK500B ck500b_src ck500b 50
RCK1G ck1g_src ck1g 50
RCK1GB ck1gb_src ck1gb 50

* WORDS
* Word k changes at 2 + 4k ns and is taken by the ck250 edge at 4 + 4k ns. Words 0 to 7 are
* the first 64 bits of PRBS7 (x^7 + x^6 + 1, state 1111111), bit 8k + j on input j.
* Words 8 to 10 send 10101010 for the duty-cycle figure.
VW0 w0_src 0 pwl(0 0 13.95n 0 14.05n {vdd} 17.95n {vdd} 18.05n 0 21.95n 0 22.05n {vdd} 25.95n {vdd} 26.05n 0 33.95n 0 34.05n {vdd})
RW0 w0_src w0 200
VW1 w1_src 0 pwl(0 0 13.95n 0 14.05n {vdd} 17.95n {vdd} 18.05n 0 21.95n 0 22.05n {vdd} 29.95n {vdd} 30.05n 0)
RW1 w1_src w1 200
VW2 w2_src 0 pwl(0 0 9.95n 0 10.05n {vdd} 29.95n {vdd} 30.05n 0 33.95n 0 34.05n {vdd})
RW2 w2_src w2 200
VW3 w3_src 0 pwl(0 0 13.95n 0 14.05n {vdd} 17.95n {vdd} 18.05n 0 25.95n 0 26.05n {vdd} 29.95n {vdd} 30.05n 0)
RW3 w3_src w3 200
VW4 w4_src 0 pwl(0 0 5.95n 0 6.05n {vdd} 13.95n {vdd} 14.05n 0 17.95n 0 18.05n {vdd})
RW4 w4_src w4 200
VW5 w5_src 0 pwl(0 0 5.95n 0 6.05n {vdd} 9.95n {vdd} 10.05n 0 17.95n 0 18.05n {vdd} 21.95n {vdd} 22.05n 0 25.95n 0 26.05n {vdd} 33.95n {vdd} 34.05n 0)
RW5 w5_src w5 200
VW6 w6_src 0 pwl(0 0 1.95n 0 2.05n {vdd} 5.95n {vdd} 6.05n 0 13.95n 0 14.05n {vdd} 17.95n {vdd} 18.05n 0 21.95n 0 22.05n {vdd} 25.95n {vdd} 26.05n 0 29.95n 0 30.05n {vdd})
RW6 w6_src w6 200
VW7 w7_src 0 pwl(0 0 25.95n 0 26.05n {vdd} 29.95n {vdd} 30.05n 0)
RW7 w7_src w7 200

VOE oe_src 0 {vdd}
ROE oe_src oe 200

* WRITE PATH
XSER w0 w1 w2 w3 w4 w5 w6 w7 ck250 ck250b ck500 ck500b ck1g ck1gb q vdd 0 ser8
XPRE q oe pu pd vdd 0 predrv
XDRV pu pd pad vddq 0 drv

* CHANNEL
XPADNEAR pad vddq 0 pad
XLINE pad far chan1
XPADFAR far vddq 0 pad

.control
set wr_singlescale
tran 5p 46.5n

let half = v(vdd)[0] / 2
let halfq = v(vddq)[0] / 2
set half = "$&half"
set halfq = "$&halfq"

* CLOCK-TO-Q AND Q TO PAD
* Bit k leaves on the ck1g edge at 5.6 + 0.5k ns. Bit 6 is the first one after six zeros,
* bit 28 the first zero after four ones. Bit 72 opens the 1010 run of word 9. The latency
* runs from the ck250 edge at 4 ns, which takes word 0, to the start of its bit 0 at q.
meas tran tcq_rise trig v(ck1g) val=$half td=41.45n rise=1 targ v(q) val=$half td=41.45n rise=1
meas tran tcq_fall trig v(ck1g) val=$half td=41.45n fall=1 targ v(q) val=$half td=41.45n fall=1
meas tran tpad_rise trig v(q) val=$half td=8.45n rise=1 targ v(pad) val=$halfq td=8.45n rise=1
meas tran tpad_fall trig v(q) val=$half td=19.45n fall=1 targ v(pad) val=$halfq td=19.45n fall=1
meas tran tbit6 when v(q)=$half rise=1 td=8.45n

* DUTY CYCLE AT Q
* Four periods of 1010 in word 9. dcd is half the difference between the mean high and
* the mean low time, the shift of an edge from a 50% grid.
meas tran r1 when v(q)=$half rise=1 td=41.45n
meas tran f1 when v(q)=$half fall=1 td=41.45n
meas tran r2 when v(q)=$half rise=2 td=41.45n
meas tran f2 when v(q)=$half fall=2 td=41.45n
meas tran r3 when v(q)=$half rise=3 td=41.45n
meas tran f3 when v(q)=$half fall=3 td=41.45n
meas tran r4 when v(q)=$half rise=4 td=41.45n
meas tran f4 when v(q)=$half fall=4 td=41.45n
meas tran r5 when v(q)=$half rise=5 td=41.45n
let high = ((f1 - r1) + (f2 - r2) + (f3 - r3) + (f4 - r4)) / 4
let low = ((r2 - f1) + (r3 - f2) + (r4 - f3) + (r5 - f4)) / 4
let dcd_ps = abs(high - low) / 2 * 1e12
let tcq_ps = tcq_rise * 1e12
let tcq_fall_ps = tcq_fall * 1e12
let tpad = (tpad_rise + tpad_fall) / 2
let tpad_ps = tpad * 1e12
let latency_ps = (tbit6 - 4e-9 - 3e-9) * 1e12
echo "tcq_ps = $&tcq_ps"
echo "tcq_fall_ps = $&tcq_fall_ps"
echo "dcd_ps = $&dcd_ps"
echo "tpad_ps = $&tpad_ps"
echo "latency_ps = $&latency_ps"
set tpad = "$&tpad"

* BIT COMPARE
* Each bit is read at the middle of its UI, 300 ps after its ck1g edge at q (250 ps plus
* about one clock-to-q), and tpad later at the pad. linearize opens a new plot, so the
* expected bits are composed after it.
linearize v(q) v(pad)
compose expect values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
let step = time[1] - time[0]
let start = time[0]
let errors_q = 0
let errors_pad = 0
let k = 0
while k < 64
  let at = 5.6e-9 + 0.5e-9 * k + 300e-12
  let index = floor((at - start) / step + 0.5)
  let bit = v(q)[index] gt $half
  if bit ne expect[k]
    let errors_q = errors_q + 1
  end
  let index = floor((at + $tpad - start) / step + 0.5)
  let bit = v(pad)[index] gt $halfq
  if bit ne expect[k]
    let errors_pad = errors_pad + 1
  end
  let k = k + 1
end
let errors = errors_q + errors_pad
echo "errors = $&errors"
echo "errors_q = $&errors_q"
echo "errors_pad = $&errors_pad"
echo "bits = $&k"
.endc
.end
