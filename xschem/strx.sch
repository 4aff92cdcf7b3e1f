v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -880 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -860 0 0 {name=p3 lab=out}
C {iopin.sym} -700 -840 0 0 {name=p4 lab=bias_hi}
C {iopin.sym} -700 -820 0 0 {name=p5 lab=bias_lo}
C {iopin.sym} -700 -800 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -780 0 0 {name=p7 lab=vss}
T {IDLE BIAS} -700 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -600 -560 0 0 {name=RP W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -600 -590 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -600 -530 0 1 {name=l2 sig_type=std_logic lab=bias_hi}
C {lab_pin.sym} -620 -560 0 0 {name=l3 sig_type=std_logic lab=vss}
T {W=1 L=5: 2.0 kohm at tt from the kit model,} -530 -585 0 0 0.2 0.2 {}
T {the low end of 2 to 5 kohm for the fastest return to idle} -530 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 -400 0 0 {name=RN W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -600 -430 0 1 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} -600 -370 0 1 {name=l5 sig_type=std_logic lab=bias_lo}
C {lab_pin.sym} -620 -400 0 0 {name=l6 sig_type=std_logic lab=vss}
T {same as RP} -530 -425 0 0 0.2 0.2 {}
T {amp_a is high when inn > inp} -200 -660 0 0 0.2 0.2 {}
T {AMPLIFIER A} -260 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MTA L=0.15 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -560 0 0 {name=l8 sig_type=std_logic lab=mirror_a}
C {lab_pin.sym} 20 -530 0 1 {name=l9 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 20 -560 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {tail biased from its own mirror node, 28/0.15 in 4 fingers} 90 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=M1A L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l11 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} -220 -400 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 -370 0 1 {name=l13 sig_type=std_logic lab=mirror_a}
C {lab_pin.sym} -180 -400 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {input pair 8/0.15, 4 fingers to cut drain area} -110 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M2A L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l15 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 280 -400 0 0 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -370 0 1 {name=l17 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 320 -400 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {matched to M1A} 390 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -240 0 0 {name=M3A L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l19 sig_type=std_logic lab=mirror_a}
C {lab_pin.sym} -220 -240 0 0 {name=l20 sig_type=std_logic lab=mirror_a}
C {lab_pin.sym} -180 -210 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -240 0 1 {name=l22 sig_type=std_logic lab=vss}
T {diode of the load mirror} -110 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=M4A L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l23 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 280 -240 0 0 {name=l24 sig_type=std_logic lab=mirror_a}
C {lab_pin.sym} 320 -210 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -240 0 1 {name=l26 sig_type=std_logic lab=vss}
T {1:1 mirror} 390 -265 0 0 0.2 0.2 {}
C {capa.sym} -100 -80 0 0 {name=Cwmirror_a m=1 value=2f}
C {lab_pin.sym} -100 -110 0 1 {name=l27 sig_type=std_logic lab=mirror_a}
C {lab_pin.sym} -100 -50 0 1 {name=l28 sig_type=std_logic lab=vss}
T {about 12 um of met1 to the tail gate} -30 -105 0 0 0.2 0.2 {}
C {capa.sym} 400 -80 0 0 {name=Cwamp_a m=1 value=1.5f}
C {lab_pin.sym} 400 -110 0 1 {name=l29 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 400 -50 0 1 {name=l30 sig_type=std_logic lab=vss}
T {about 10 um of met1 to the output stage} 470 -105 0 0 0.2 0.2 {}
T {amp_b is high when inp > inn} 1000 -660 0 0 0.2 0.2 {}
T {AMPLIFIER B} 940 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -560 0 0 {name=MTB L=0.15 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -590 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -560 0 0 {name=l32 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 1220 -530 0 1 {name=l33 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 1220 -560 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {tail biased from its own mirror node, 28/0.15 in 4 fingers} 1290 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M1B L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l35 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 980 -400 0 0 {name=l36 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 -370 0 1 {name=l37 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 1020 -400 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {input pair 8/0.15, 4 fingers to cut drain area} 1090 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M2B L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l39 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 1480 -400 0 0 {name=l40 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 -370 0 1 {name=l41 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 1520 -400 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {matched to M1B} 1590 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=M3B L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l43 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 980 -240 0 0 {name=l44 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 1020 -210 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -240 0 1 {name=l46 sig_type=std_logic lab=vss}
T {diode of the load mirror} 1090 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=M4B L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l47 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 1480 -240 0 0 {name=l48 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 1520 -210 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -240 0 1 {name=l50 sig_type=std_logic lab=vss}
T {1:1 mirror} 1590 -265 0 0 0.2 0.2 {}
C {capa.sym} 1100 -80 0 0 {name=Cwmirror_b m=1 value=2f}
C {lab_pin.sym} 1100 -110 0 1 {name=l51 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 1100 -50 0 1 {name=l52 sig_type=std_logic lab=vss}
T {about 12 um of met1 to the tail gate} 1170 -105 0 0 0.2 0.2 {}
C {capa.sym} 1600 -80 0 0 {name=Cwamp_b m=1 value=1.5f}
C {lab_pin.sym} 1600 -110 0 1 {name=l53 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 1600 -50 0 1 {name=l54 sig_type=std_logic lab=vss}
T {about 10 um of met1 to the output stage} 1670 -105 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 2300 -700 0 0 0.4 0.4 {}
T {Path A inverts once, path B twice, and both drive out. Each edge of out then takes the} 2300 -660 0 0 0.2 0.2 {}
T {fast (pull-up) edge of one amplifier and the slow (mirror) edge of the other, so the} 2300 -640 0 0 0.2 0.2 {}
T {duty cycle holds over the corners.} 2300 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -520 0 0 {name=MPA L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -550 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2330 -520 0 0 {name=l56 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 2370 -490 0 1 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 2370 -520 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {path A, sized with path B for equal edges} 2440 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -400 0 0 {name=MNA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -430 0 1 {name=l59 sig_type=std_logic lab=out}
C {lab_pin.sym} 2330 -400 0 0 {name=l60 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 2370 -370 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 -400 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -240 0 0 {name=MPB1 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -270 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2330 -240 0 0 {name=l64 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 2370 -210 0 1 {name=l65 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 2370 -240 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {small first stage keeps amp_b light} 2440 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -120 0 0 {name=MNB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -150 0 1 {name=l67 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 2330 -120 0 0 {name=l68 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 2370 -90 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 -120 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -240 0 0 {name=MPB2 L=0.15 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -270 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2930 -240 0 0 {name=l72 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 2970 -210 0 1 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 2970 -240 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {with MNB2, trimmed against path A for equal edges at out} 3040 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -120 0 0 {name=MNB2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -150 0 1 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 2930 -120 0 0 {name=l76 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 2970 -90 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2970 -120 0 1 {name=l78 sig_type=std_logic lab=vss}
T {WIRING} 2300 40 0 0 0.4 0.4 {}
C {capa.sym} 2350 140 0 0 {name=Cwinp m=1 value=5f}
C {lab_pin.sym} 2350 110 0 1 {name=l79 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2350 170 0 1 {name=l80 sig_type=std_logic lab=vss}
T {about 30 um of met2 from the DQS_t pad} 2420 115 0 0 0.2 0.2 {}
C {capa.sym} 2750 140 0 0 {name=Cwinn m=1 value=5f}
C {lab_pin.sym} 2750 110 0 1 {name=l81 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2750 170 0 1 {name=l82 sig_type=std_logic lab=vss}
T {about 30 um of met2 from the DQS_c pad} 2820 115 0 0 0.2 0.2 {}
C {capa.sym} 2350 300 0 0 {name=Cwout m=1 value=3f}
C {lab_pin.sym} 2350 270 0 1 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} 2350 330 0 1 {name=l84 sig_type=std_logic lab=vss}
T {about 20 um of met1 to the gate ck input} 2420 275 0 0 0.2 0.2 {}
