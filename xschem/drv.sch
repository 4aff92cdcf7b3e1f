v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=pu}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=pd}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=pad}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=vddq}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
T {PULL-UP} -20 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=25.3 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=pu}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=pad}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {about 48 ohm at pad = vddq/2, tt;
wider than the pull-down for
Vgs = vdd - pad and body effect;
odd nf so pad and vddq get
equal drain strips} 160 -230 0 0 0.2 0.2 {}
T {PULL-DOWN} -20 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M2 L=0.15 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 10 0 1 {name=l6 sig_type=std_logic lab=pad}
C {lab_pin.sym} 20 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {about 48 ohm at pad = vddq/2, tt;
2 um fingers} 160 10 0 0 0.2 0.2 {}
C {capa.sym} 500 -200 0 0 {name=Cwpu m=1 value=2f}
C {lab_pin.sym} 500 -230 0 0 {name=l9 sig_type=std_logic lab=pu}
C {lab_pin.sym} 500 -170 0 0 {name=l10 sig_type=std_logic lab=vss}
T {gate strap over 11 fingers,
about 12 um of met1} 520 -210 0 0 0.2 0.2 {}
C {capa.sym} 500 40 0 0 {name=Cwpd m=1 value=2f}
C {lab_pin.sym} 500 10 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} 500 70 0 0 {name=l12 sig_type=std_logic lab=vss}
T {gate strap over 11 fingers,
about 12 um of met1} 520 30 0 0 0.2 0.2 {}
C {capa.sym} 500 260 0 0 {name=Cwpad m=1 value=4f}
C {lab_pin.sym} 500 230 0 0 {name=l13 sig_type=std_logic lab=pad}
C {lab_pin.sym} 500 290 0 0 {name=l14 sig_type=std_logic lab=vss}
T {about 20 um of wide met3
to the pad, 0.2 fF/um} 520 250 0 0 0.2 0.2 {}
