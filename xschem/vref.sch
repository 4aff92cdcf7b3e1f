v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -500 -700 0 0 {name=p1 lab=vref}
C {opin.sym} -500 -680 0 0 {name=p2 lab=bias_hi}
C {opin.sym} -500 -660 0 0 {name=p3 lab=bias_lo}
C {iopin.sym} -500 -640 0 0 {name=p4 lab=vddq}
C {iopin.sym} -500 -620 0 0 {name=p5 lab=vss}
T {LADDER} -80 -760 0 0 0.4 0.4 {}
T {Six equal units of about 670 ohm. The taps sit at 4/6 and 2/6 of vddq (+-vddq/6 about vref).} -80 -720 0 0 0.2 0.2 {}
T {The ladder is symmetric about vref, so the head resistance and the corners cancel in vref.} -80 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R1 W=2 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l1 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 0 -570 0 1 {name=l2 sig_type=std_logic lab=upper}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=vss}
T {W=2 L=2.9: about 670 ohm from the kit model, heads included} 70 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R2 W=2 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=l4 sig_type=std_logic lab=upper}
C {lab_pin.sym} 0 -470 0 1 {name=l5 sig_type=std_logic lab=bias_hi}
C {lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=vss}
T {same unit, two in series above the upper tap} 70 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R3 W=2 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l7 sig_type=std_logic lab=bias_hi}
C {lab_pin.sym} 0 -370 0 1 {name=l8 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 -400 0 0 {name=l9 sig_type=std_logic lab=vss}
T {one unit between tap and vref sets vddq/6} 70 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R4 W=2 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 -270 0 1 {name=l11 sig_type=std_logic lab=bias_lo}
C {lab_pin.sym} -20 -300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {mirror of R3} 70 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R5 W=2 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l13 sig_type=std_logic lab=bias_lo}
C {lab_pin.sym} 0 -170 0 1 {name=l14 sig_type=std_logic lab=lower}
C {lab_pin.sym} -20 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {mirror of R2} 70 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R6 W=2 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l16 sig_type=std_logic lab=lower}
C {lab_pin.sym} 0 -70 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l18 sig_type=std_logic lab=vss}
T {mirror of R1} 70 -125 0 0 0.2 0.2 {}
T {DECOUPLING} 600 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -600 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 -630 0 1 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} 700 -570 0 1 {name=l20 sig_type=std_logic lab=vss}
T {two 25x25 um MIM, about 2.5 pF, 2.2 pF at the low corner} 790 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -440 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -470 0 1 {name=l21 sig_type=std_logic lab=bias_hi}
C {lab_pin.sym} 700 -410 0 1 {name=l22 sig_type=std_logic lab=vss}
T {about 1 pF, holds the tap against the leg bias current} 790 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -280 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -310 0 1 {name=l23 sig_type=std_logic lab=bias_lo}
C {lab_pin.sym} 700 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
T {same as C2} 790 -305 0 0 0.2 0.2 {}
T {A larger tap capacitor slows the tap recovery after a burst, so it was kept near 1 pF.} 600 -200 0 0 0.2 0.2 {}
T {WIRING} 600 -120 0 0 0.4 0.4 {}
C {capa.sym} 700 -40 0 0 {name=Cwvref m=1 value=12f}
C {lab_pin.sym} 700 -70 0 1 {name=l25 sig_type=std_logic lab=vref}
C {lab_pin.sym} 700 -10 0 1 {name=l26 sig_type=std_logic lab=vss}
T {about 80 um of met2 to the dqdly ref input, 0.15 fF/um} 770 -65 0 0 0.2 0.2 {}
C {capa.sym} 700 100 0 0 {name=Cwbias_hi m=1 value=6f}
C {lab_pin.sym} 700 70 0 1 {name=l27 sig_type=std_logic lab=bias_hi}
C {lab_pin.sym} 700 130 0 1 {name=l28 sig_type=std_logic lab=vss}
T {about 40 um of met2 to the strx bias resistor} 770 75 0 0 0.2 0.2 {}
C {capa.sym} 700 240 0 0 {name=Cwbias_lo m=1 value=6f}
C {lab_pin.sym} 700 210 0 1 {name=l29 sig_type=std_logic lab=bias_lo}
C {lab_pin.sym} 700 270 0 1 {name=l30 sig_type=std_logic lab=vss}
T {about 40 um of met2 to the strx bias resistor} 770 215 0 0 0.2 0.2 {}
