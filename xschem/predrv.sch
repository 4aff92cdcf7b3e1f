v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -560 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -530 0 0 {name=p2 lab=oe}
C {opin.sym} -300 -500 0 0 {name=p3 lab=pu}
C {opin.sym} -300 -470 0 0 {name=p4 lab=pd}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -410 0 0 {name=p6 lab=vss}
T {OE} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -270 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -270 0 0 {name=l1 sig_type=std_logic lab=oe}
C {lab_pin.sym} 20 -300 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l3 sig_type=std_logic lab=oe_inv}
C {lab_pin.sym} 20 -270 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l5 sig_type=std_logic lab=oe}
C {lab_pin.sym} 20 -60 0 1 {name=l6 sig_type=std_logic lab=oe_inv}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum, static} -20 110 0 0 0.2 0.2 {}
T {SPLIT} 300 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -270 0 0 {name=M3 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -270 0 0 {name=l9 sig_type=std_logic lab=d}
C {lab_pin.sym} 320 -300 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -240 0 1 {name=l11 sig_type=std_logic lab=d_inv}
C {lab_pin.sym} 320 -270 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -30 0 0 {name=M4 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l13 sig_type=std_logic lab=d}
C {lab_pin.sym} 320 -60 0 1 {name=l14 sig_type=std_logic lab=d_inv}
C {lab_pin.sym} 320 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -270 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -270 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l18 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 -240 0 1 {name=l19 sig_type=std_logic lab=d_pass}
C {lab_pin.sym} 620 -270 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -30 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l22 sig_type=std_logic lab=d_pass}
C {lab_pin.sym} 620 0 0 1 {name=l23 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 -30 0 1 {name=l24 sig_type=std_logic lab=vss}
T {inverter and always-on TG
have equal delay, so
d_inv and d_pass arrive
together} 280 110 0 0 0.2 0.2 {}
T {PULL-UP GATE} 1000 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -270 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -270 0 0 {name=l25 sig_type=std_logic lab=oe_inv}
C {lab_pin.sym} 1020 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -240 0 1 {name=l27 sig_type=std_logic lab=up_nor_stack}
C {lab_pin.sym} 1020 -270 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=M8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -150 0 0 {name=l29 sig_type=std_logic lab=d_inv}
C {lab_pin.sym} 1020 -180 0 1 {name=l30 sig_type=std_logic lab=up_nor_stack}
C {lab_pin.sym} 1020 -120 0 1 {name=l31 sig_type=std_logic lab=up_nor}
C {lab_pin.sym} 1020 -150 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -30 0 0 {name=M9 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l33 sig_type=std_logic lab=d_inv}
C {lab_pin.sym} 1020 -60 0 1 {name=l34 sig_type=std_logic lab=up_nor}
C {lab_pin.sym} 1020 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -30 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -30 0 0 {name=M10 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l37 sig_type=std_logic lab=oe_inv}
C {lab_pin.sym} 1320 -60 0 1 {name=l38 sig_type=std_logic lab=up_nor}
C {lab_pin.sym} 1320 0 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -30 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -270 0 0 {name=M11 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -270 0 0 {name=l41 sig_type=std_logic lab=up_nor}
C {lab_pin.sym} 1920 -300 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -240 0 1 {name=l43 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 1920 -270 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -30 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 0 {name=l45 sig_type=std_logic lab=up_nor}
C {lab_pin.sym} 1920 -60 0 1 {name=l46 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 1920 0 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -30 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -270 0 0 {name=M13 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -270 0 0 {name=l49 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 2220 -300 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -240 0 1 {name=l51 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2220 -270 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -30 0 0 {name=M14 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l53 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 2220 -60 0 1 {name=l54 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2220 0 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -30 0 1 {name=l56 sig_type=std_logic lab=vss}
T {NOR holds the gate low
while oe is low, and
its slow series P
falls on the turn-on edge} 980 110 0 0 0.2 0.2 {}
T {strong P so the
turn-off edge leads} 1880 110 0 0 0.2 0.2 {}
T {about 3x per stage into
the driver gate; 2:1 P/N
so turn-off is faster
than turn-on} 2180 110 0 0 0.2 0.2 {}
T {PULL-DOWN GATE} 1000 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 430 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 430 0 0 {name=l57 sig_type=std_logic lab=oe_inv}
C {lab_pin.sym} 1020 400 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 460 0 1 {name=l59 sig_type=std_logic lab=down_nor_stack}
C {lab_pin.sym} 1020 430 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 550 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l61 sig_type=std_logic lab=d_pass}
C {lab_pin.sym} 1020 520 0 1 {name=l62 sig_type=std_logic lab=down_nor_stack}
C {lab_pin.sym} 1020 580 0 1 {name=l63 sig_type=std_logic lab=down_nor}
C {lab_pin.sym} 1020 550 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 670 0 0 {name=M17 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 670 0 0 {name=l65 sig_type=std_logic lab=d_pass}
C {lab_pin.sym} 1020 640 0 1 {name=l66 sig_type=std_logic lab=down_nor}
C {lab_pin.sym} 1020 700 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 670 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 670 0 0 {name=M18 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l69 sig_type=std_logic lab=oe_inv}
C {lab_pin.sym} 1320 640 0 1 {name=l70 sig_type=std_logic lab=down_nor}
C {lab_pin.sym} 1320 700 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 670 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 430 0 0 {name=M19 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 430 0 0 {name=l73 sig_type=std_logic lab=down_nor}
C {lab_pin.sym} 1920 400 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 460 0 1 {name=l75 sig_type=std_logic lab=down_mid}
C {lab_pin.sym} 1920 430 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 670 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 670 0 0 {name=l77 sig_type=std_logic lab=down_nor}
C {lab_pin.sym} 1920 640 0 1 {name=l78 sig_type=std_logic lab=down_mid}
C {lab_pin.sym} 1920 700 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 670 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 430 0 0 {name=M21 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 430 0 0 {name=l81 sig_type=std_logic lab=down_mid}
C {lab_pin.sym} 2220 400 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 460 0 1 {name=l83 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2220 430 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 670 0 0 {name=M22 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 670 0 0 {name=l85 sig_type=std_logic lab=down_mid}
C {lab_pin.sym} 2220 640 0 1 {name=l86 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2220 700 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 670 0 1 {name=l88 sig_type=std_logic lab=vss}
T {same sizes as the pull-up
chain, so d to pu and
d to pd match} 980 810 0 0 0.2 0.2 {}
C {capa.sym} 600 400 0 0 {name=Cwd m=1 value=1f}
C {lab_pin.sym} 600 370 0 0 {name=l89 sig_type=std_logic lab=d_pass}
C {lab_pin.sym} 600 430 0 0 {name=l90 sig_type=std_logic lab=vss}
T {about 8 um of met1
to the pull-down NOR} 620 390 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cwoe_inv m=1 value=1.2f}
C {lab_pin.sym} 0 370 0 0 {name=l91 sig_type=std_logic lab=oe_inv}
C {lab_pin.sym} 0 430 0 0 {name=l92 sig_type=std_logic lab=vss}
T {about 8 um of met1
to both NORs} 20 390 0 0 0.2 0.2 {}
C {capa.sym} 2500 -150 0 0 {name=Cwpu m=1 value=3f}
C {lab_pin.sym} 2500 -180 0 0 {name=l93 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2500 -120 0 0 {name=l94 sig_type=std_logic lab=vss}
T {about 20 um of met2
to the driver, 0.15 fF/um} 2520 -160 0 0 0.2 0.2 {}
C {capa.sym} 2500 550 0 0 {name=Cwpd m=1 value=3f}
C {lab_pin.sym} 2500 520 0 0 {name=l95 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2500 580 0 0 {name=l96 sig_type=std_logic lab=vss}
T {about 20 um of met2
to the driver, 0.15 fF/um} 2520 540 0 0 0.2 0.2 {}
