v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -1000 0 0 {name=p1 lab=ck}
C {ipin.sym} -700 -980 0 0 {name=p2 lab=en}
C {ipin.sym} -700 -960 0 0 {name=p3 lab=rstn}
C {opin.sym} -700 -940 0 0 {name=p4 lab=out}
C {iopin.sym} -700 -920 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -900 0 0 {name=p6 lab=vss}
T {CLOCK PATH} -600 -820 0 0 0.4 0.4 {}
T {Four inverters and a transmission gate. The inverters (about 120 ps at tt) give the latch time} -600 -780 0 0 0.2 0.2 {}
T {to close and resolve before ckd reaches out. With two inverters a band of enable phases about} -600 -760 0 0 0.2 0.2 {}
T {4 ps wide still gave late, narrow pulses.} -600 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -640 0 0 {name=MI1P L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -670 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 -640 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} -480 -610 0 1 {name=l3 sig_type=std_logic lab=ck1}
C {lab_pin.sym} -480 -640 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {small first stage for a low ck load} -410 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -520 0 0 {name=MI1N L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -550 0 1 {name=l5 sig_type=std_logic lab=ck1}
C {lab_pin.sym} -520 -520 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} -480 -490 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -520 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=MI2P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -640 0 0 {name=l10 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 20 -610 0 1 {name=l11 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 20 -640 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {taper of about 1.5 per stage} 90 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 0 0 {name=MI2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -550 0 1 {name=l13 sig_type=std_logic lab=ck2}
C {lab_pin.sym} -20 -520 0 0 {name=l14 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 20 -490 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -520 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -640 0 0 {name=MI3P L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -670 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -640 0 0 {name=l18 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 520 -610 0 1 {name=l19 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 520 -640 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -520 0 0 {name=MI3N L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -550 0 1 {name=l21 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 480 -520 0 0 {name=l22 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 520 -490 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -520 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -640 0 0 {name=MI4P L=0.15 W=9.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -640 0 0 {name=l26 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 1020 -610 0 1 {name=l27 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1020 -640 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {drives out through the output gate,} 1090 -665 0 0 0.2 0.2 {}
T {N/P ratio trimmed for equal rise and fall} 1090 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -520 0 0 {name=MI4N L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -550 0 1 {name=l29 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 980 -520 0 0 {name=l30 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 1020 -490 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -520 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -640 0 0 {name=MON L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -670 0 1 {name=l33 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1580 -640 0 0 {name=l34 sig_type=std_logic lab=s}
C {lab_pin.sym} 1620 -610 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -640 0 1 {name=l36 sig_type=std_logic lab=vss}
T {output gate, on while the latched enable s is high} 1690 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -520 0 0 {name=MOP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -550 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 -520 0 0 {name=l38 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1620 -490 0 1 {name=l39 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1620 -520 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -380 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -410 0 1 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 -380 0 0 {name=l42 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1620 -350 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -380 0 1 {name=l44 sig_type=std_logic lab=vss}
T {holds out low while the gate is off or in reset} 1690 -405 0 0 0.2 0.2 {}
T {LATCH WINDOW} 2300 -820 0 0 0.4 0.4 {}
T {t = nor(ck, ckd). It falls as soon as ck rises and rises only after ckd has fallen,} 2300 -780 0 0 0.2 0.2 {}
T {so the latch is never open while out can be high.} 2300 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -640 0 0 {name=MTP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -670 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -640 0 0 {name=l46 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 2420 -610 0 1 {name=l47 sig_type=std_logic lab=window}
C {lab_pin.sym} 2420 -640 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -520 0 0 {name=MTP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -550 0 1 {name=l49 sig_type=std_logic lab=window}
C {lab_pin.sym} 2380 -520 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2420 -490 0 1 {name=l51 sig_type=std_logic lab=t}
C {lab_pin.sym} 2420 -520 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -380 0 0 {name=MTN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -410 0 1 {name=l53 sig_type=std_logic lab=t}
C {lab_pin.sym} 2380 -380 0 0 {name=l54 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2420 -350 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -380 0 1 {name=l56 sig_type=std_logic lab=vss}
T {ck pull-down closes the latch early} 2490 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -380 0 0 {name=MTN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -410 0 1 {name=l57 sig_type=std_logic lab=t}
C {lab_pin.sym} 2880 -380 0 0 {name=l58 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 2920 -350 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 -380 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -640 0 0 {name=MTBP L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -670 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -640 0 0 {name=l62 sig_type=std_logic lab=t}
C {lab_pin.sym} 2920 -610 0 1 {name=l63 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2920 -640 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {complement for the p-side input gate} 2990 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -520 0 0 {name=MTBN L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -550 0 1 {name=l65 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2880 -520 0 0 {name=l66 sig_type=std_logic lab=t}
C {lab_pin.sym} 2920 -490 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 -520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {ENABLE LATCH} -600 -240 0 0 0.4 0.4 {}
T {Transparent while t is high. s drives the output gate directly, so nothing sits between} -600 -200 0 0 0.2 0.2 {}
T {the storage node and out. sk is a light copy of sb for the keeper, so the keeper never} -600 -180 0 0 0.2 0.2 {}
T {acts on a stale value of the heavily loaded sb.} -600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -60 0 0 {name=MC1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -90 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 -60 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} -480 -30 0 1 {name=l71 sig_type=std_logic lab=enb}
C {lab_pin.sym} -480 -60 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {input buffer, small load on the ser2 output} -410 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 60 0 0 {name=MC1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 30 0 1 {name=l73 sig_type=std_logic lab=enb}
C {lab_pin.sym} -520 60 0 0 {name=l74 sig_type=std_logic lab=en}
C {lab_pin.sym} -480 90 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 60 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MC2P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l78 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -30 0 1 {name=l79 sig_type=std_logic lab=enc}
C {lab_pin.sym} 20 -60 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {sharp edge into s, strong enough to overwrite the keeper} 90 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MC2N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l81 sig_type=std_logic lab=enc}
C {lab_pin.sym} -20 60 0 0 {name=l82 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 90 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MSN L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l85 sig_type=std_logic lab=enc}
C {lab_pin.sym} 480 -60 0 0 {name=l86 sig_type=std_logic lab=t}
C {lab_pin.sym} 520 -30 0 1 {name=l87 sig_type=std_logic lab=s}
C {lab_pin.sym} 520 -60 0 1 {name=l88 sig_type=std_logic lab=vss}
T {input gate, five times the keeper so a write wins at ss} 590 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 60 0 0 {name=MSP L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l89 sig_type=std_logic lab=s}
C {lab_pin.sym} 480 60 0 0 {name=l90 sig_type=std_logic lab=tb}
C {lab_pin.sym} 520 90 0 1 {name=l91 sig_type=std_logic lab=enc}
C {lab_pin.sym} 520 60 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -60 0 0 {name=MQP1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -60 0 0 {name=l94 sig_type=std_logic lab=s}
C {lab_pin.sym} 1120 -30 0 1 {name=l95 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 -60 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {sb = nand(s, rstn) drives the p-side output gate} 1190 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=MQP2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -90 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -60 0 0 {name=l98 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1620 -30 0 1 {name=l99 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1620 -60 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=MQN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l101 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1080 80 0 0 {name=l102 sig_type=std_logic lab=s}
C {lab_pin.sym} 1120 110 0 1 {name=l103 sig_type=std_logic lab=nand_q}
C {lab_pin.sym} 1120 80 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MQN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l105 sig_type=std_logic lab=nand_q}
C {lab_pin.sym} 1080 200 0 0 {name=l106 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1120 230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -60 0 0 {name=MAP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -90 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -60 0 0 {name=l110 sig_type=std_logic lab=s}
C {lab_pin.sym} 2420 -30 0 1 {name=l111 sig_type=std_logic lab=sk}
C {lab_pin.sym} 2420 -60 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {sk = nand(s, rstn), keeper input only,} 2490 -85 0 0 0.2 0.2 {}
T {fast so the loop resolves quickly once the latch closes} 2490 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -60 0 0 {name=MAP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -90 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -60 0 0 {name=l114 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 2920 -30 0 1 {name=l115 sig_type=std_logic lab=sk}
C {lab_pin.sym} 2920 -60 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 80 0 0 {name=MAN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 50 0 1 {name=l117 sig_type=std_logic lab=sk}
C {lab_pin.sym} 2380 80 0 0 {name=l118 sig_type=std_logic lab=s}
C {lab_pin.sym} 2420 110 0 1 {name=l119 sig_type=std_logic lab=nand_k}
C {lab_pin.sym} 2420 80 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MAN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l121 sig_type=std_logic lab=nand_k}
C {lab_pin.sym} 2380 200 0 0 {name=l122 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 2420 230 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l124 sig_type=std_logic lab=vss}
T {KEEPER AND RESET} -600 340 0 0 0.4 0.4 {}
T {The keeper is not clocked. A clocked keeper, with its two series devices, regenerated too} -600 380 0 0 0.2 0.2 {}
T {slowly after a close in mid-transition. The input gate overwrites it while t is high. With} -600 400 0 0 0.2 0.2 {}
T {rstn low, sb and sk go high at once, out is pulled low, and the keeper clears s as soon as} -600 420 0 0 0.2 0.2 {}
T {the latch closes.} -600 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 540 0 0 {name=MKP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 510 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 540 0 0 {name=l126 sig_type=std_logic lab=sk}
C {lab_pin.sym} -480 570 0 1 {name=l127 sig_type=std_logic lab=s}
C {lab_pin.sym} -480 540 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {weak keeper, a fifth of the input gate so a write wins at ss} -410 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 660 0 0 {name=MKN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 630 0 1 {name=l129 sig_type=std_logic lab=s}
C {lab_pin.sym} -520 660 0 0 {name=l130 sig_type=std_logic lab=sk}
C {lab_pin.sym} -480 690 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 660 0 1 {name=l132 sig_type=std_logic lab=vss}
T {WIRING} 1000 340 0 0 0.4 0.4 {}
C {capa.sym} 1100 460 0 0 {name=Cwck m=1 value=1.5f}
C {lab_pin.sym} 1100 430 0 1 {name=l133 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1100 490 0 1 {name=l134 sig_type=std_logic lab=vss}
T {about 10 um of met1 between MI1 and the window gate} 1170 435 0 0 0.2 0.2 {}
C {capa.sym} 1100 600 0 0 {name=Cwckd m=1 value=2f}
C {lab_pin.sym} 1100 570 0 1 {name=l135 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1100 630 0 1 {name=l136 sig_type=std_logic lab=vss}
T {about 15 um of met1 to the output gate and window gate} 1170 575 0 0 0.2 0.2 {}
C {capa.sym} 1600 460 0 0 {name=Cwout m=1 value=3f}
C {lab_pin.sym} 1600 430 0 1 {name=l137 sig_type=std_logic lab=out}
C {lab_pin.sym} 1600 490 0 1 {name=l138 sig_type=std_logic lab=vss}
T {about 20 um of met1 inside the cell} 1670 435 0 0 0.2 0.2 {}
C {capa.sym} 1600 600 0 0 {name=Cws m=1 value=1f}
C {lab_pin.sym} 1600 570 0 1 {name=l139 sig_type=std_logic lab=s}
C {lab_pin.sym} 1600 630 0 1 {name=l140 sig_type=std_logic lab=vss}
T {about 8 um of met1 to the output gate} 1670 575 0 0 0.2 0.2 {}
