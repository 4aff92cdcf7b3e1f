v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -560 0 0 {name=p1 lab=d0}
C {ipin.sym} -300 -530 0 0 {name=p2 lab=d1}
C {ipin.sym} -300 -500 0 0 {name=p3 lab=ck}
C {ipin.sym} -300 -470 0 0 {name=p4 lab=ckb}
C {opin.sym} -300 -440 0 0 {name=p5 lab=q}
C {iopin.sym} -300 -410 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p7 lab=vss}
T {LATCH D0} 0 -480 0 0 0.4 0.4 {}
T {MASTER D1} 900 -480 0 0 0.4 0.4 {}
T {SLAVE D1} 1800 -480 0 0 0.4 0.4 {}
T {MUX} 2700 -480 0 0 0.4 0.4 {}
T {open while ck is low} 0 -440 0 0 0.2 0.2 {}
T {open while ck is low} 900 -440 0 0 0.2 0.2 {}
T {open while ck is high} 1800 -440 0 0 0.2 0.2 {}
T {ck high passes latch, ck low passes slave} 2700 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=M1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -330 0 0 {name=l1 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 -360 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=latch_in_p}
C {lab_pin.sym} 20 -330 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -210 0 0 {name=M2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -210 0 0 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -240 0 1 {name=l6 sig_type=std_logic lab=latch_in_p}
C {lab_pin.sym} 20 -180 0 1 {name=l7 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 -210 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -90 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -90 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 -120 0 1 {name=l10 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 -60 0 1 {name=l11 sig_type=std_logic lab=latch_in_n}
C {lab_pin.sym} 20 -90 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 30 0 0 {name=l13 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=latch_in_n}
C {lab_pin.sym} 20 60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -270 0 0 {name=M5 L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -270 0 0 {name=l17 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 320 -300 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -240 0 1 {name=l19 sig_type=std_logic lab=latch}
C {lab_pin.sym} 320 -270 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -30 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l21 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 320 -60 0 1 {name=l22 sig_type=std_logic lab=latch}
C {lab_pin.sym} 320 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -330 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -330 0 0 {name=l25 sig_type=std_logic lab=latch}
C {lab_pin.sym} 620 -360 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l27 sig_type=std_logic lab=latch_fb_p}
C {lab_pin.sym} 620 -330 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -210 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -210 0 0 {name=l29 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 -240 0 1 {name=l30 sig_type=std_logic lab=latch_fb_p}
C {lab_pin.sym} 620 -180 0 1 {name=l31 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 620 -210 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -90 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -90 0 0 {name=l33 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 -120 0 1 {name=l34 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 620 -60 0 1 {name=l35 sig_type=std_logic lab=latch_fb_n}
C {lab_pin.sym} 620 -90 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 30 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l37 sig_type=std_logic lab=latch}
C {lab_pin.sym} 620 0 0 1 {name=l38 sig_type=std_logic lab=latch_fb_n}
C {lab_pin.sym} 620 60 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -330 0 0 {name=M11 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -330 0 0 {name=l41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 -360 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l43 sig_type=std_logic lab=master_in_p}
C {lab_pin.sym} 920 -330 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -210 0 0 {name=M12 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -210 0 0 {name=l45 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 -240 0 1 {name=l46 sig_type=std_logic lab=master_in_p}
C {lab_pin.sym} 920 -180 0 1 {name=l47 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 920 -210 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -90 0 0 {name=M13 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -90 0 0 {name=l49 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 920 -120 0 1 {name=l50 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 920 -60 0 1 {name=l51 sig_type=std_logic lab=master_in_n}
C {lab_pin.sym} 920 -90 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 30 0 0 {name=M14 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 30 0 0 {name=l53 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 0 0 1 {name=l54 sig_type=std_logic lab=master_in_n}
C {lab_pin.sym} 920 60 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -270 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -270 0 0 {name=l57 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1220 -300 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -240 0 1 {name=l59 sig_type=std_logic lab=master}
C {lab_pin.sym} 1220 -270 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -30 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l61 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1220 -60 0 1 {name=l62 sig_type=std_logic lab=master}
C {lab_pin.sym} 1220 0 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -30 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -330 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 0 {name=l65 sig_type=std_logic lab=master}
C {lab_pin.sym} 1520 -360 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=l67 sig_type=std_logic lab=master_fb_p}
C {lab_pin.sym} 1520 -330 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -210 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -210 0 0 {name=l69 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1520 -240 0 1 {name=l70 sig_type=std_logic lab=master_fb_p}
C {lab_pin.sym} 1520 -180 0 1 {name=l71 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1520 -210 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -90 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -90 0 0 {name=l73 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1520 -120 0 1 {name=l74 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1520 -60 0 1 {name=l75 sig_type=std_logic lab=master_fb_n}
C {lab_pin.sym} 1520 -90 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 30 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l77 sig_type=std_logic lab=master}
C {lab_pin.sym} 1520 0 0 1 {name=l78 sig_type=std_logic lab=master_fb_n}
C {lab_pin.sym} 1520 60 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 30 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -330 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -330 0 0 {name=l81 sig_type=std_logic lab=master}
C {lab_pin.sym} 1820 -360 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -300 0 1 {name=l83 sig_type=std_logic lab=slave_in_p}
C {lab_pin.sym} 1820 -330 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -210 0 0 {name=M22 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -210 0 0 {name=l85 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 -240 0 1 {name=l86 sig_type=std_logic lab=slave_in_p}
C {lab_pin.sym} 1820 -180 0 1 {name=l87 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 1820 -210 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -90 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -90 0 0 {name=l89 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1820 -120 0 1 {name=l90 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 1820 -60 0 1 {name=l91 sig_type=std_logic lab=slave_in_n}
C {lab_pin.sym} 1820 -90 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 30 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l93 sig_type=std_logic lab=master}
C {lab_pin.sym} 1820 0 0 1 {name=l94 sig_type=std_logic lab=slave_in_n}
C {lab_pin.sym} 1820 60 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 30 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -270 0 0 {name=M25 L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -270 0 0 {name=l97 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 2120 -300 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -240 0 1 {name=l99 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2120 -270 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -30 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l101 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 2120 -60 0 1 {name=l102 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2120 0 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -30 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -330 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -330 0 0 {name=l105 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2420 -360 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -300 0 1 {name=l107 sig_type=std_logic lab=slave_fb_p}
C {lab_pin.sym} 2420 -330 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -210 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -210 0 0 {name=l109 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2420 -240 0 1 {name=l110 sig_type=std_logic lab=slave_fb_p}
C {lab_pin.sym} 2420 -180 0 1 {name=l111 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 2420 -210 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -90 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -90 0 0 {name=l113 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2420 -120 0 1 {name=l114 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 2420 -60 0 1 {name=l115 sig_type=std_logic lab=slave_fb_n}
C {lab_pin.sym} 2420 -90 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 30 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 30 0 0 {name=l117 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2420 0 0 1 {name=l118 sig_type=std_logic lab=slave_fb_n}
C {lab_pin.sym} 2420 60 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 30 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -270 0 0 {name=M31 L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -270 0 0 {name=l121 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2720 -300 0 1 {name=l122 sig_type=std_logic lab=latch}
C {lab_pin.sym} 2720 -240 0 1 {name=l123 sig_type=std_logic lab=q}
C {lab_pin.sym} 2720 -270 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -30 0 0 {name=M32 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -30 0 0 {name=l125 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2720 -60 0 1 {name=l126 sig_type=std_logic lab=q}
C {lab_pin.sym} 2720 0 0 1 {name=l127 sig_type=std_logic lab=latch}
C {lab_pin.sym} 2720 -30 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -270 0 0 {name=M33 L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -270 0 0 {name=l129 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3020 -300 0 1 {name=l130 sig_type=std_logic lab=slave}
C {lab_pin.sym} 3020 -240 0 1 {name=l131 sig_type=std_logic lab=q}
C {lab_pin.sym} 3020 -270 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -30 0 0 {name=M34 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -30 0 0 {name=l133 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 3020 -60 0 1 {name=l134 sig_type=std_logic lab=q}
C {lab_pin.sym} 3020 0 0 1 {name=l135 sig_type=std_logic lab=slave}
C {lab_pin.sym} 3020 -30 0 1 {name=l136 sig_type=std_logic lab=vss}
T {wide so latch_b settles
against the driver gate,
sets the d0 setup time;
clock devices next to
latch_b keep d0 edges off
it while holding} -20 110 0 0 0.2 0.2 {}
T {drives the mux directly,
3:1 P/N so both q edges
match at tt} 280 110 0 0 0.2 0.2 {}
T {minimum keeper} 580 110 0 0 0.2 0.2 {}
T {small, off the q path
and light on d1} 880 110 0 0 0.2 0.2 {}
T {minimum, drives the
slave input only} 1180 110 0 0 0.2 0.2 {}
T {minimum keeper} 1480 110 0 0 0.2 0.2 {}
T {sized to settle slave_b
well inside half a cycle} 1780 110 0 0 0.2 0.2 {}
T {same as the latch driver
so both halves of q match} 2080 110 0 0 0.2 0.2 {}
T {minimum keeper} 2380 110 0 0 0.2 0.2 {}
T {TG mux: no stack node,
so no charge sharing
and no data-dependent
clock-to-q} 2680 110 0 0 0.2 0.2 {}
T {3:1 P/N balances q rise
and fall into predrv} 2980 110 0 0 0.2 0.2 {}
C {capa.sym} 3400 -270 0 0 {name=Cwck m=1 value=2f}
C {lab_pin.sym} 3400 -300 0 0 {name=l137 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3400 -240 0 0 {name=l138 sig_type=std_logic lab=vss}
T {about 14 um of met1
across the cell, 0.15 fF/um} 3420 -280 0 0 0.2 0.2 {}
C {capa.sym} 3400 -90 0 0 {name=Cwckb m=1 value=2f}
C {lab_pin.sym} 3400 -120 0 0 {name=l139 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 3400 -60 0 0 {name=l140 sig_type=std_logic lab=vss}
T {about 14 um of met1
across the cell, 0.15 fF/um} 3420 -100 0 0 0.2 0.2 {}
