* INTERPOSER LINE
* Thin RDL copper (about 2 um by 1.5 um) over a ground plane in oxide, so the
* line is resistive and heavily loaded. |Z0| is about 58 ohm at 1 GHz and falls
* to about 26 ohm well above it. sqrt(lext*(cgnd+2*cmut)) gives 7 ps/mm.
* Values are per mm. A T section is 0.2 mm, so 1.4 ps.

* No mutual inductance is modelled. The coupling is capacitive only, which
* keeps the far-end crosstalk on the pessimistic side.

* SERIES BRANCH OF A HALF SECTION (0.1 MM)
.subckt chan_series a b
.param rdc = 5.95        $ ohm/mm, DC resistance of the trace
.param rskin1 = 1.5      $ ohm/mm, skin branch with a 4 GHz corner
.param lskin1 = 60p      $ H/mm, internal inductance lost above that corner
.param rskin2 = 2.0      $ ohm/mm, skin branch with a 16 GHz corner
.param lskin2 = 20p      $ H/mm
.param lext = 170p       $ H/mm, loop inductance outside the conductor, sets the flight time
R0 a s1 {0.1*rdc}
R1 s1 s2 {0.1*rskin1}
L1 s1 s2 {0.1*lskin1}
R2 s2 s3 {0.1*rskin2}
L2 s2 s3 {0.1*lskin2}
L0 s3 b {0.1*lext}
.ends chan_series

* SHUNT BRANCH OF A SECTION (0.2 MM)
.subckt chan_shunt a
.param cgnd = 260f       $ F/mm, to ground, sets |Z0| at 1 GHz
.param rdiel1 = 12k      $ ohm*mm, dielectric branch with a 2 GHz corner
.param cdiel1 = 6.5f     $ F/mm
.param rdiel2 = 2k       $ ohm*mm, dielectric branch with a 12 GHz corner
.param cdiel2 = 6.5f     $ F/mm, the two give a loss tangent of 0.010 to 0.016 from 1 to 10 GHz
C0 a 0 {0.2*cgnd}
R1 a d1 {rdiel1/0.2}
C1 d1 0 {0.2*cdiel1}
R2 a d2 {rdiel2/0.2}
C2 d2 0 {0.2*cdiel2}
.ends chan_shunt

* MUTUAL CAPACITANCE OF A SECTION (0.2 MM)
.subckt chan_mutual a b
.param cmut = 13f        $ F/mm, 5% of cgnd
C0 a b {0.2*cmut}
.ends chan_mutual

* COUPLED T SECTION, THREE LINES
.subckt chan_sec3 a1 b1 c1 a2 b2 c2
Xa1 a1 am chan_series
Xa2 am a2 chan_series
Xb1 b1 bm chan_series
Xb2 bm b2 chan_series
Xc1 c1 cm chan_series
Xc2 cm c2 chan_series
Xya am chan_shunt
Xyb bm chan_shunt
Xyc cm chan_shunt
Xab am bm chan_mutual
Xbc bm cm chan_mutual
.ends chan_sec3

* SINGLE T SECTION
* The neighbours of a strobe leg are taken as quiet, so both mutual
* capacitances go to ground.
.subckt chan_sec1 a b
X1 a m chan_series
X2 m b chan_series
Xy m chan_shunt
Xma m 0 chan_mutual
Xmc m 0 chan_mutual
.ends chan_sec1

* THREE COUPLED 4 MM LINES
* 20 sections of 0.2 mm, 1.4 ps each, against edges of about 50 ps.
.subckt chan3 na nb nc fa fb fc
X1 na nb nc a1 b1 c1 chan_sec3
X2 a1 b1 c1 a2 b2 c2 chan_sec3
X3 a2 b2 c2 a3 b3 c3 chan_sec3
X4 a3 b3 c3 a4 b4 c4 chan_sec3
X5 a4 b4 c4 a5 b5 c5 chan_sec3
X6 a5 b5 c5 a6 b6 c6 chan_sec3
X7 a6 b6 c6 a7 b7 c7 chan_sec3
X8 a7 b7 c7 a8 b8 c8 chan_sec3
X9 a8 b8 c8 a9 b9 c9 chan_sec3
X10 a9 b9 c9 a10 b10 c10 chan_sec3
X11 a10 b10 c10 a11 b11 c11 chan_sec3
X12 a11 b11 c11 a12 b12 c12 chan_sec3
X13 a12 b12 c12 a13 b13 c13 chan_sec3
X14 a13 b13 c13 a14 b14 c14 chan_sec3
X15 a14 b14 c14 a15 b15 c15 chan_sec3
X16 a15 b15 c15 a16 b16 c16 chan_sec3
X17 a16 b16 c16 a17 b17 c17 chan_sec3
X18 a17 b17 c17 a18 b18 c18 chan_sec3
X19 a18 b18 c18 a19 b19 c19 chan_sec3
X20 a19 b19 c19 fa fb fc chan_sec3
.ends chan3

* ONE 4 MM LINE FOR A STROBE LEG
.subckt chan1 n f
X1 n s1 chan_sec1
X2 s1 s2 chan_sec1
X3 s2 s3 chan_sec1
X4 s3 s4 chan_sec1
X5 s4 s5 chan_sec1
X6 s5 s6 chan_sec1
X7 s6 s7 chan_sec1
X8 s7 s8 chan_sec1
X9 s8 s9 chan_sec1
X10 s9 s10 chan_sec1
X11 s10 s11 chan_sec1
X12 s11 s12 chan_sec1
X13 s12 s13 chan_sec1
X14 s13 s14 chan_sec1
X15 s14 s15 chan_sec1
X16 s15 s16 chan_sec1
X17 s16 s17 chan_sec1
X18 s17 s18 chan_sec1
X19 s18 s19 chan_sec1
X20 s19 f chan_sec1
.ends chan1

* PAD AND ESD, 200 FF AT 0.2 V
* The kit's ESD diode models are used because the plain pd2nw model's 0.6 nohm
* series resistance leaves microamps of rounding noise in DC currents. The
* diodes give 61 fF at tt and the MIM capacitor the rest.
.subckt pad p vio vss
XD1 vss p sky130_fd_pr__diode_pw2nd_05v5_esd area=20 perim=24    $ n+ in p-well, clamps below vss
XD2 p vio sky130_fd_pr__diode_pd2nw_05v5_esd area=20 perim=24    $ p+ in n-well, clamps above vio
XC1 p vss sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
.ends pad
