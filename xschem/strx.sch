v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IDLE BIAS} -900 -660 0 0 0.4 0.4 {}
T {W=1 L=5: 2.0 kohm at tt from the kit model,} -600 -555 0 0 0.2 0.2 {}
T {the low end of 2 to 5 kohm for the fastest return to idle} -600 -535 0 0 0.2 0.2 {}
T {same as RP} -600 -375 0 0 0.2 0.2 {}
T {about 30 um of met2 from the DQS_t pad} -580 -175 0 0 0.2 0.2 {}
T {about 30 um of met2 from the DQS_c pad} -580 -55 0 0 0.2 0.2 {}
T {AMPLIFIER A} -200 -900 0 0 0.4 0.4 {}
T {amp_a is high when inn > inp. The tail takes its gate from the mirror node, so vdd must hold the} -200 -860 0 0 0.2 0.2 {}
T {mirror Vgs and the tail Vsg at once. At ss and -40 C regular devices need all of 1.71 V and the tail} -200 -840 0 0 0.2 0.2 {}
T {starves, so the tail and the mirror are lvt: about 0.3 V of tail overdrive is left there.} -200 -820 0 0 0.2 0.2 {}
T {self-biased tail, 16/0.35 in 4 fingers:} 240 -650 0 0 0.2 0.2 {}
T {0.35 um is the lvt PMOS minimum length} 240 -630 0 0 0.2 0.2 {}
T {input pair 8/0.15,} 60 -515 0 0 0.2 0.2 {}
T {4 fingers to cut drain area} 60 -500 0 0 0.2 0.2 {}
T {1:1 lvt mirror 3/0.15} 70 -300 0 0 0.2 0.2 {}
T {about 12 um of met1} -290 -395 0 0 0.2 0.2 {}
T {to the tail gate} -290 -375 0 0 0.2 0.2 {}
T {about 10 um of met1} 420 -340 0 0 0.2 0.2 {}
T {to the output stage} 420 -320 0 0 0.2 0.2 {}
T {AMPLIFIER B} 600 -900 0 0 0.4 0.4 {}
T {amp_b is high when inp > inn, otherwise as amplifier A} 600 -860 0 0 0.2 0.2 {}
T {self-biased tail, 16/0.35 in 4 fingers:} 1040 -650 0 0 0.2 0.2 {}
T {0.35 um is the lvt PMOS minimum length} 1040 -630 0 0 0.2 0.2 {}
T {input pair 8/0.15,} 860 -515 0 0 0.2 0.2 {}
T {4 fingers to cut drain area} 860 -500 0 0 0.2 0.2 {}
T {1:1 lvt mirror 3/0.15} 870 -300 0 0 0.2 0.2 {}
T {about 12 um of met1} 510 -395 0 0 0.2 0.2 {}
T {to the tail gate} 510 -375 0 0 0.2 0.2 {}
T {about 10 um of met1} 1220 -340 0 0 0.2 0.2 {}
T {to the output stage} 1220 -320 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 1500 -900 0 0 0.4 0.4 {}
T {Path A inverts once, path B twice, and both drive out. Each edge of out then takes the} 1500 -860 0 0 0.2 0.2 {}
T {fast (pull-up) edge of one amplifier and the slow (mirror) edge of the other, so the} 1500 -840 0 0 0.2 0.2 {}
T {duty cycle holds over the corners.} 1500 -820 0 0 0.2 0.2 {}
T {MPB1, MNB1: small first stage keeps amp_b light} 1500 -200 0 0 0.2 0.2 {}
T {MPB2, MNB2: trimmed against path A for equal edges at out} 1500 -180 0 0 0.2 0.2 {}
T {MPA, MNA: path A. MPA at 5 um puts rise and fall within 7 ps of each other at the locked} 1500 -160 0 0 0.2 0.2 {}
T {and the crossed corners, ss at -40 C included.} 1500 -140 0 0 0.2 0.2 {}
T {Cwout: about 20 um of met1 to the gate ck input} 1500 -110 0 0 0.2 0.2 {}
N -720 -580 -640 -580 {}
N -640 -580 -640 -560 {}
N -640 -500 -640 -460 {}
N -720 -400 -640 -400 {}
N -640 -400 -640 -380 {}
N -640 -320 -640 -280 {}
N 20 -460 60 -460 {}
N 280 -460 240 -460 {}
N 20 -490 20 -540 {}
N 20 -540 150 -540 {}
N 280 -490 280 -540 {}
N 280 -540 150 -540 {}
N 150 -570 150 -540 {}
N 150 -630 150 -700 {}
N 150 -600 170 -600 {}
N 170 -600 170 -700 {}
N 20 -430 20 -410 {}
N 20 -410 20 -390 {}
N 20 -390 20 -370 {}
N 20 -390 60 -390 {}
N 60 -390 60 -340 {}
N 60 -340 150 -340 {}
N 150 -340 240 -340 {}
N 20 -310 20 -240 {}
N 280 -310 280 -240 {}
N 20 -340 0 -340 {}
N 0 -340 0 -240 {}
N 280 -340 300 -340 {}
N 300 -340 300 -240 {}
N 20 -410 -120 -410 {}
N -120 -410 -120 -600 {}
N -120 -600 110 -600 {}
N -120 -350 -120 -240 {}
N 280 -430 280 -400 {}
N 280 -400 280 -370 {}
N 280 -400 360 -400 {}
N 360 -340 360 -240 {}
N 360 -400 420 -400 {}
N 820 -460 860 -460 {}
N 1080 -460 1040 -460 {}
N 820 -490 820 -540 {}
N 820 -540 950 -540 {}
N 1080 -490 1080 -540 {}
N 1080 -540 950 -540 {}
N 950 -570 950 -540 {}
N 950 -630 950 -700 {}
N 950 -600 970 -600 {}
N 970 -600 970 -700 {}
N 820 -430 820 -410 {}
N 820 -410 820 -390 {}
N 820 -390 820 -370 {}
N 820 -390 860 -390 {}
N 860 -390 860 -340 {}
N 860 -340 950 -340 {}
N 950 -340 1040 -340 {}
N 820 -310 820 -240 {}
N 1080 -310 1080 -240 {}
N 820 -340 800 -340 {}
N 800 -340 800 -240 {}
N 1080 -340 1100 -340 {}
N 1100 -340 1100 -240 {}
N 820 -410 680 -410 {}
N 680 -410 680 -600 {}
N 680 -600 910 -600 {}
N 680 -350 680 -240 {}
N 1080 -430 1080 -400 {}
N 1080 -400 1080 -370 {}
N 1080 -400 1160 -400 {}
N 1160 -340 1160 -240 {}
N 1160 -400 1540 -400 {}
N 1560 -460 1540 -460 {}
N 1540 -460 1540 -400 {}
N 1540 -400 1540 -340 {}
N 1540 -340 1560 -340 {}
N 1600 -490 1600 -700 {}
N 1600 -430 1600 -400 {}
N 1600 -400 1600 -370 {}
N 1600 -310 1600 -240 {}
N 1600 -460 1620 -460 {}
N 1620 -460 1620 -700 {}
N 1600 -340 1620 -340 {}
N 1620 -340 1620 -240 {}
N 1600 -400 1760 -400 {}
N 1780 -460 1760 -460 {}
N 1760 -460 1760 -400 {}
N 1760 -400 1760 -340 {}
N 1760 -340 1780 -340 {}
N 1820 -490 1820 -700 {}
N 1820 -430 1820 -400 {}
N 1820 -400 1820 -370 {}
N 1820 -310 1820 -240 {}
N 1820 -460 1840 -460 {}
N 1840 -460 1840 -700 {}
N 1820 -340 1840 -340 {}
N 1840 -340 1840 -240 {}
N 2120 -460 2140 -460 {}
N 2140 -460 2140 -400 {}
N 2140 -400 2140 -340 {}
N 2140 -340 2120 -340 {}
N 2140 -400 2200 -400 {}
N 2080 -490 2080 -700 {}
N 2080 -430 2080 -400 {}
N 2080 -400 2080 -370 {}
N 2080 -310 2080 -240 {}
N 2080 -460 2060 -460 {}
N 2060 -460 2060 -700 {}
N 2080 -340 2060 -340 {}
N 2060 -340 2060 -240 {}
N 1820 -400 1910 -400 {}
N 1910 -400 1970 -400 {}
N 1970 -400 2080 -400 {}
N 1910 -400 1910 -560 {}
N 1970 -340 1970 -240 {}
N -300 -700 150 -700 {}
N 150 -700 170 -700 {}
N 170 -700 950 -700 {}
N 950 -700 970 -700 {}
N 970 -700 1600 -700 {}
N 1600 -700 1620 -700 {}
N 1620 -700 1820 -700 {}
N 1820 -700 1840 -700 {}
N 1840 -700 2060 -700 {}
N 2060 -700 2080 -700 {}
N -300 -240 -120 -240 {}
N -120 -240 0 -240 {}
N 0 -240 20 -240 {}
N 20 -240 280 -240 {}
N 280 -240 300 -240 {}
N 300 -240 360 -240 {}
N 360 -240 680 -240 {}
N 680 -240 800 -240 {}
N 800 -240 820 -240 {}
N 820 -240 1080 -240 {}
N 1080 -240 1100 -240 {}
N 1100 -240 1160 -240 {}
N 1160 -240 1600 -240 {}
N 1600 -240 1620 -240 {}
N 1620 -240 1820 -240 {}
N 1820 -240 1840 -240 {}
N 1840 -240 1970 -240 {}
N 1970 -240 2060 -240 {}
N 2060 -240 2080 -240 {}
C {ipin.sym} -900 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -880 0 0 {name=p2 lab=inn}
C {opin.sym} -900 -860 0 0 {name=p3 lab=out}
C {iopin.sym} -900 -840 0 0 {name=p4 lab=bias_hi}
C {iopin.sym} -900 -820 0 0 {name=p5 lab=bias_lo}
C {iopin.sym} -900 -800 0 0 {name=p6 lab=vdd}
C {iopin.sym} -900 -780 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -640 -530 0 0 {name=RP W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -720 -580 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -640 -460 0 1 {name=l2 sig_type=std_logic lab=bias_hi}
C {lab_pin.sym} -660 -530 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -640 -350 0 0 {name=RN W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -720 -400 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} -640 -280 0 1 {name=l5 sig_type=std_logic lab=bias_lo}
C {lab_pin.sym} -660 -350 0 0 {name=l6 sig_type=std_logic lab=vss}
C {capa.sym} -640 -150 0 0 {name=Cwinp m=1 value=5f}
C {lab_pin.sym} -640 -180 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} -640 -120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {capa.sym} -640 -30 0 0 {name=Cwinn m=1 value=5f}
C {lab_pin.sym} -640 -60 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} -640 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -460 0 0 {name=M1A L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -460 0 1 {name=M2A L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -460 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -460 0 1 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 60 -460 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -460 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 130 -600 0 0 {name=MTA L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 80 -540 0 0 {name=l15 sig_type=std_logic lab=tail_a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -340 0 1 {name=M3A L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -340 0 0 {name=M4A L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {capa.sym} -120 -380 0 0 {name=Cwmirror_a m=1 value=2f}
C {lab_wire.sym} 0 -410 0 0 {name=l16 sig_type=std_logic lab=mirror_a}
C {capa.sym} 360 -370 0 0 {name=Cwamp_a m=1 value=1.5f}
C {lab_pin.sym} 420 -400 0 1 {name=l17 sig_type=std_logic lab=amp_a}
C {sky130_fd_pr/pfet_01v8.sym} 800 -460 0 0 {name=M1B L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -460 0 1 {name=M2B L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -460 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1120 -460 0 1 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 -460 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -460 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 930 -600 0 0 {name=MTB L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 880 -540 0 0 {name=l22 sig_type=std_logic lab=tail_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -340 0 1 {name=M3B L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -340 0 0 {name=M4B L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {capa.sym} 680 -380 0 0 {name=Cwmirror_b m=1 value=2f}
C {lab_wire.sym} 800 -410 0 0 {name=l23 sig_type=std_logic lab=mirror_b}
C {capa.sym} 1160 -370 0 0 {name=Cwamp_b m=1 value=1.5f}
C {lab_wire.sym} 1140 -400 0 0 {name=l24 sig_type=std_logic lab=amp_b}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -460 0 0 {name=MPB1 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -340 0 0 {name=MNB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -460 0 0 {name=MPB2 L=0.15 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -340 0 0 {name=MNB2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1680 -400 0 0 {name=l25 sig_type=std_logic lab=mid_b}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -460 0 1 {name=MPA L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -340 0 1 {name=MNA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 -400 0 1 {name=l26 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 1910 -560 0 1 {name=l27 sig_type=std_logic lab=out}
C {capa.sym} 1970 -370 0 0 {name=Cwout m=1 value=3f}
C {lab_pin.sym} -300 -700 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -240 0 0 {name=l29 sig_type=std_logic lab=vss}
