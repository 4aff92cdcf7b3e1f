v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1300 -900 0 0 {name=p1 lab=dq}
C {ipin.sym} -1300 -860 0 0 {name=p2 lab=ref}
C {ipin.sym} -1300 -820 0 0 {name=p3 lab=cal}
C {opin.sym} -1300 -780 0 0 {name=p4 lab=outp}
C {opin.sym} -1300 -740 0 0 {name=p5 lab=outn}
C {iopin.sym} -1300 -700 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1300 -660 0 0 {name=p7 lab=vss}
T {BIAS} -1000 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -950 -420 0 0 {name=MPB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -930 -450 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -930 -390 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} -970 -420 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} -930 -420 0 1 {name=l11 lab=vdd}
T {mirror master, 1:5 to each tail} -900 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -930 -240 0 0 {name=RB L=0.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -930 -270 0 1 {name=l12 lab=vbp}
C {lab_pin.sym} -930 -210 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -950 -240 0 0 {name=l14 lab=vss}
T {sets about 45 uA at tt; a poly} -900 -270 0 0 0.2 0.2 {}
T {reference keeps the stage gain} -900 -250 0 0 0.2 0.2 {}
T {flat against the load resistance} -900 -230 0 0 0.2 0.2 {}
C {capa.sym} -700 -420 0 0 {name=Cwvbp m=1 value=20f}
C {lab_pin.sym} -700 -450 0 1 {name=l15 lab=vbp}
C {lab_pin.sym} -700 -390 0 1 {name=l16 lab=vss}
T {about 130 um of met1 along the tails} -680 -410 0 0 0.15 0.15 {}
T {CAL SWITCH} -1000 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -950 60 0 0 {name=MSW L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -930 30 0 1 {name=l17 lab=dq}
C {lab_pin.sym} -930 90 0 1 {name=l18 lab=ref}
C {lab_pin.sym} -970 60 0 0 {name=l19 lab=cal}
C {lab_pin.sym} -930 60 0 1 {name=l20 lab=vss}
T {about 1 kohm on; ties the pad to} -900 120 0 0 0.2 0.2 {}
T {ref so the trim sees the whole path} -900 140 0 0 0.2 0.2 {}
C {capa.sym} -950 260 0 0 {name=Cwdq m=1 value=5f}
C {lab_pin.sym} -950 230 0 1 {name=l21 lab=dq}
C {lab_pin.sym} -950 290 0 1 {name=l22 lab=vss}
T {about 30 um of met2 from the pad} -930 270 0 0 0.15 0.15 {}
C {capa.sym} -750 260 0 0 {name=Cwref m=1 value=5f}
C {lab_pin.sym} -750 230 0 1 {name=l23 lab=ref}
C {lab_pin.sym} -750 290 0 1 {name=l24 lab=vss}
T {about 30 um of met2 from vref} -730 270 0 0 0.15 0.15 {}
T {STAGE 1} -400 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -270 -420 0 0 {name=MT1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -250 -450 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -250 -390 0 1 {name=l26 lab=t1}
C {lab_pin.sym} -290 -420 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} -250 -420 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 -240 0 0 {name=MA1 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -270 0 1 {name=l29 lab=t1}
C {lab_pin.sym} -380 -210 0 1 {name=l30 lab=s1n}
C {lab_pin.sym} -420 -240 0 0 {name=l31 lab=dq}
C {lab_pin.sym} -380 -240 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -120 -240 0 0 {name=MB1 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -270 0 1 {name=l33 lab=t1}
C {lab_pin.sym} -100 -210 0 1 {name=l34 lab=s1p}
C {lab_pin.sym} -140 -240 0 0 {name=l35 lab=ref}
C {lab_pin.sym} -100 -240 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} -380 -80 0 0 {name=RA1 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -380 -110 0 1 {name=l37 lab=s1n}
C {lab_pin.sym} -380 -50 0 1 {name=l38 lab=ra1}
C {lab_pin.sym} -400 -80 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -100 -80 0 0 {name=RB1 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -100 -110 0 1 {name=l40 lab=s1p}
C {lab_pin.sym} -100 -50 0 1 {name=l41 lab=rb1}
C {lab_pin.sym} -120 -80 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 80 0 0 {name=MNA1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 50 0 1 {name=l43 lab=ra1}
C {lab_pin.sym} -380 110 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -420 80 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -380 80 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 80 0 0 {name=MNB1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 50 0 1 {name=l47 lab=rb1}
C {lab_pin.sym} -100 110 0 1 {name=l48 lab=vss}
C {lab_pin.sym} -140 80 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -100 80 0 1 {name=l50 lab=vss}
C {capa.sym} 100 -240 0 0 {name=Cws1n m=1 value=3f}
C {lab_pin.sym} 100 -270 0 1 {name=l51 lab=s1n}
C {lab_pin.sym} 100 -210 0 1 {name=l52 lab=vss}
C {capa.sym} 100 -80 0 0 {name=Cws1p m=1 value=3f}
C {lab_pin.sym} 100 -110 0 1 {name=l53 lab=s1p}
C {lab_pin.sym} 100 -50 0 1 {name=l54 lab=vss}
T {225 uA tail, 5x the master} -220 -490 0 0 0.2 0.2 {}
T {W=36 L=0.15: 2.3 mV Vt sigma per device,} -460 -320 0 0 0.2 0.2 {}
T {sized for 2.5 GHz at ss into the samplers} -460 -300 0 0 0.2 0.2 {}
T {poly head in series with a triode NMOS:} -340 -150 0 0 0.2 0.2 {}
T {triode alone gives 1.6x delay at ss, poly} -340 -130 0 0 0.2 0.2 {}
T {alone 1.15x, the mix 1.31x like inverters} -340 -110 0 0 0.2 0.2 {}
T {gate at vdd, deep triode} -340 150 0 0 0.2 0.2 {}
T {about 20 um of met1} 120 -200 0 0 0.15 0.15 {}
T {to the next stage} 120 -180 0 0 0.15 0.15 {}
T {STAGE 2} 320 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -420 0 0 {name=MT2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -450 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 470 -390 0 1 {name=l56 lab=t2}
C {lab_pin.sym} 430 -420 0 0 {name=l57 lab=vbp}
C {lab_pin.sym} 470 -420 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -240 0 0 {name=MA2 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l59 lab=t2}
C {lab_pin.sym} 340 -210 0 1 {name=l60 lab=s2n}
C {lab_pin.sym} 300 -240 0 0 {name=l61 lab=s1p}
C {lab_pin.sym} 340 -240 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=MB2 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l63 lab=t2}
C {lab_pin.sym} 620 -210 0 1 {name=l64 lab=s2p}
C {lab_pin.sym} 580 -240 0 0 {name=l65 lab=s1n}
C {lab_pin.sym} 620 -240 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 340 -80 0 0 {name=RA2 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 340 -110 0 1 {name=l67 lab=s2n}
C {lab_pin.sym} 340 -50 0 1 {name=l68 lab=ra2}
C {lab_pin.sym} 320 -80 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 620 -80 0 0 {name=RB2 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 620 -110 0 1 {name=l70 lab=s2p}
C {lab_pin.sym} 620 -50 0 1 {name=l71 lab=rb2}
C {lab_pin.sym} 600 -80 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 80 0 0 {name=MNA2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 50 0 1 {name=l73 lab=ra2}
C {lab_pin.sym} 340 110 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 300 80 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 340 80 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MNB2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l77 lab=rb2}
C {lab_pin.sym} 620 110 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 580 80 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 620 80 0 1 {name=l80 lab=vss}
C {capa.sym} 820 -240 0 0 {name=Cws2n m=1 value=3f}
C {lab_pin.sym} 820 -270 0 1 {name=l81 lab=s2n}
C {lab_pin.sym} 820 -210 0 1 {name=l82 lab=vss}
C {capa.sym} 820 -80 0 0 {name=Cws2p m=1 value=3f}
C {lab_pin.sym} 820 -110 0 1 {name=l83 lab=s2p}
C {lab_pin.sym} 820 -50 0 1 {name=l84 lab=vss}
T {STAGE 3} 1040 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1170 -420 0 0 {name=MT3 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1190 -450 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1190 -390 0 1 {name=l86 lab=t3}
C {lab_pin.sym} 1150 -420 0 0 {name=l87 lab=vbp}
C {lab_pin.sym} 1190 -420 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -240 0 0 {name=MA3 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=l89 lab=t3}
C {lab_pin.sym} 1060 -210 0 1 {name=l90 lab=s3n}
C {lab_pin.sym} 1020 -240 0 0 {name=l91 lab=s2p}
C {lab_pin.sym} 1060 -240 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -240 0 0 {name=MB3 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -270 0 1 {name=l93 lab=t3}
C {lab_pin.sym} 1340 -210 0 1 {name=l94 lab=s3p}
C {lab_pin.sym} 1300 -240 0 0 {name=l95 lab=s2n}
C {lab_pin.sym} 1340 -240 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 1060 -80 0 0 {name=RA3 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -110 0 1 {name=l97 lab=s3n}
C {lab_pin.sym} 1060 -50 0 1 {name=l98 lab=ra3}
C {lab_pin.sym} 1040 -80 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1340 -80 0 0 {name=RB3 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1340 -110 0 1 {name=l100 lab=s3p}
C {lab_pin.sym} 1340 -50 0 1 {name=l101 lab=rb3}
C {lab_pin.sym} 1320 -80 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 80 0 0 {name=MNA3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 50 0 1 {name=l103 lab=ra3}
C {lab_pin.sym} 1060 110 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1020 80 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1060 80 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 80 0 0 {name=MNB3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 50 0 1 {name=l107 lab=rb3}
C {lab_pin.sym} 1340 110 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1300 80 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1340 80 0 1 {name=l110 lab=vss}
C {capa.sym} 1540 -240 0 0 {name=Cws3n m=1 value=3f}
C {lab_pin.sym} 1540 -270 0 1 {name=l111 lab=s3n}
C {lab_pin.sym} 1540 -210 0 1 {name=l112 lab=vss}
C {capa.sym} 1540 -80 0 0 {name=Cws3p m=1 value=3f}
C {lab_pin.sym} 1540 -110 0 1 {name=l113 lab=s3p}
C {lab_pin.sym} 1540 -50 0 1 {name=l114 lab=vss}
T {STAGE 4} 1760 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1890 -420 0 0 {name=MT4 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1910 -450 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1910 -390 0 1 {name=l116 lab=t4}
C {lab_pin.sym} 1870 -420 0 0 {name=l117 lab=vbp}
C {lab_pin.sym} 1910 -420 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -240 0 0 {name=MA4 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -270 0 1 {name=l119 lab=t4}
C {lab_pin.sym} 1780 -210 0 1 {name=l120 lab=s4n}
C {lab_pin.sym} 1740 -240 0 0 {name=l121 lab=s3p}
C {lab_pin.sym} 1780 -240 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -240 0 0 {name=MB4 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -270 0 1 {name=l123 lab=t4}
C {lab_pin.sym} 2060 -210 0 1 {name=l124 lab=s4p}
C {lab_pin.sym} 2020 -240 0 0 {name=l125 lab=s3n}
C {lab_pin.sym} 2060 -240 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 1780 -80 0 0 {name=RA4 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -110 0 1 {name=l127 lab=s4n}
C {lab_pin.sym} 1780 -50 0 1 {name=l128 lab=ra4}
C {lab_pin.sym} 1760 -80 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2060 -80 0 0 {name=RB4 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 -110 0 1 {name=l130 lab=s4p}
C {lab_pin.sym} 2060 -50 0 1 {name=l131 lab=rb4}
C {lab_pin.sym} 2040 -80 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 80 0 0 {name=MNA4 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 50 0 1 {name=l133 lab=ra4}
C {lab_pin.sym} 1780 110 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1740 80 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1780 80 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 80 0 0 {name=MNB4 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 50 0 1 {name=l137 lab=rb4}
C {lab_pin.sym} 2060 110 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2020 80 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2060 80 0 1 {name=l140 lab=vss}
C {capa.sym} 2260 -240 0 0 {name=Cws4n m=1 value=3f}
C {lab_pin.sym} 2260 -270 0 1 {name=l141 lab=s4n}
C {lab_pin.sym} 2260 -210 0 1 {name=l142 lab=vss}
C {capa.sym} 2260 -80 0 0 {name=Cws4p m=1 value=3f}
C {lab_pin.sym} 2260 -110 0 1 {name=l143 lab=s4p}
C {lab_pin.sym} 2260 -50 0 1 {name=l144 lab=vss}
T {STAGE 5} 2480 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2610 -420 0 0 {name=MT5 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2630 -450 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2630 -390 0 1 {name=l146 lab=t5}
C {lab_pin.sym} 2590 -420 0 0 {name=l147 lab=vbp}
C {lab_pin.sym} 2630 -420 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -240 0 0 {name=MA5 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -270 0 1 {name=l149 lab=t5}
C {lab_pin.sym} 2500 -210 0 1 {name=l150 lab=s5n}
C {lab_pin.sym} 2460 -240 0 0 {name=l151 lab=s4p}
C {lab_pin.sym} 2500 -240 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -240 0 0 {name=MB5 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -270 0 1 {name=l153 lab=t5}
C {lab_pin.sym} 2780 -210 0 1 {name=l154 lab=s5p}
C {lab_pin.sym} 2740 -240 0 0 {name=l155 lab=s4n}
C {lab_pin.sym} 2780 -240 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 -80 0 0 {name=RA5 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -110 0 1 {name=l157 lab=s5n}
C {lab_pin.sym} 2500 -50 0 1 {name=l158 lab=ra5}
C {lab_pin.sym} 2480 -80 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2780 -80 0 0 {name=RB5 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2780 -110 0 1 {name=l160 lab=s5p}
C {lab_pin.sym} 2780 -50 0 1 {name=l161 lab=rb5}
C {lab_pin.sym} 2760 -80 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 80 0 0 {name=MNA5 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 50 0 1 {name=l163 lab=ra5}
C {lab_pin.sym} 2500 110 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 2460 80 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 2500 80 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 80 0 0 {name=MNB5 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 50 0 1 {name=l167 lab=rb5}
C {lab_pin.sym} 2780 110 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 2740 80 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 2780 80 0 1 {name=l170 lab=vss}
C {capa.sym} 2980 -240 0 0 {name=Cws5n m=1 value=3f}
C {lab_pin.sym} 2980 -270 0 1 {name=l171 lab=s5n}
C {lab_pin.sym} 2980 -210 0 1 {name=l172 lab=vss}
C {capa.sym} 2980 -80 0 0 {name=Cws5p m=1 value=3f}
C {lab_pin.sym} 2980 -110 0 1 {name=l173 lab=s5p}
C {lab_pin.sym} 2980 -50 0 1 {name=l174 lab=vss}
T {STAGE 6} 3200 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3330 -420 0 0 {name=MT6 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3350 -450 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 3350 -390 0 1 {name=l176 lab=t6}
C {lab_pin.sym} 3310 -420 0 0 {name=l177 lab=vbp}
C {lab_pin.sym} 3350 -420 0 1 {name=l178 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -240 0 0 {name=MA6 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -270 0 1 {name=l179 lab=t6}
C {lab_pin.sym} 3220 -210 0 1 {name=l180 lab=s6n}
C {lab_pin.sym} 3180 -240 0 0 {name=l181 lab=s5p}
C {lab_pin.sym} 3220 -240 0 1 {name=l182 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -240 0 0 {name=MB6 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 -270 0 1 {name=l183 lab=t6}
C {lab_pin.sym} 3500 -210 0 1 {name=l184 lab=s6p}
C {lab_pin.sym} 3460 -240 0 0 {name=l185 lab=s5n}
C {lab_pin.sym} 3500 -240 0 1 {name=l186 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 3220 -80 0 0 {name=RA6 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3220 -110 0 1 {name=l187 lab=s6n}
C {lab_pin.sym} 3220 -50 0 1 {name=l188 lab=ra6}
C {lab_pin.sym} 3200 -80 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3500 -80 0 0 {name=RB6 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3500 -110 0 1 {name=l190 lab=s6p}
C {lab_pin.sym} 3500 -50 0 1 {name=l191 lab=rb6}
C {lab_pin.sym} 3480 -80 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 80 0 0 {name=MNA6 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 50 0 1 {name=l193 lab=ra6}
C {lab_pin.sym} 3220 110 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 3180 80 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 3220 80 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3480 80 0 0 {name=MNB6 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 50 0 1 {name=l197 lab=rb6}
C {lab_pin.sym} 3500 110 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 3460 80 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 3500 80 0 1 {name=l200 lab=vss}
C {capa.sym} 3700 -240 0 0 {name=Cws6n m=1 value=3f}
C {lab_pin.sym} 3700 -270 0 1 {name=l201 lab=s6n}
C {lab_pin.sym} 3700 -210 0 1 {name=l202 lab=vss}
C {capa.sym} 3700 -80 0 0 {name=Cws6p m=1 value=3f}
C {lab_pin.sym} 3700 -110 0 1 {name=l203 lab=s6p}
C {lab_pin.sym} 3700 -50 0 1 {name=l204 lab=vss}
T {STAGE 7} 3920 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4050 -420 0 0 {name=MT7 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4070 -450 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 4070 -390 0 1 {name=l206 lab=t7}
C {lab_pin.sym} 4030 -420 0 0 {name=l207 lab=vbp}
C {lab_pin.sym} 4070 -420 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3920 -240 0 0 {name=MA7 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3940 -270 0 1 {name=l209 lab=t7}
C {lab_pin.sym} 3940 -210 0 1 {name=l210 lab=outn}
C {lab_pin.sym} 3900 -240 0 0 {name=l211 lab=s6p}
C {lab_pin.sym} 3940 -240 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -240 0 0 {name=MB7 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -270 0 1 {name=l213 lab=t7}
C {lab_pin.sym} 4220 -210 0 1 {name=l214 lab=outp}
C {lab_pin.sym} 4180 -240 0 0 {name=l215 lab=s6n}
C {lab_pin.sym} 4220 -240 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 3940 -80 0 0 {name=RA7 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3940 -110 0 1 {name=l217 lab=outn}
C {lab_pin.sym} 3940 -50 0 1 {name=l218 lab=ra7}
C {lab_pin.sym} 3920 -80 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4220 -80 0 0 {name=RB7 L=0.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 4220 -110 0 1 {name=l220 lab=outp}
C {lab_pin.sym} 4220 -50 0 1 {name=l221 lab=rb7}
C {lab_pin.sym} 4200 -80 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 80 0 0 {name=MNA7 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3940 50 0 1 {name=l223 lab=ra7}
C {lab_pin.sym} 3940 110 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 3900 80 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 3940 80 0 1 {name=l226 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 80 0 0 {name=MNB7 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 50 0 1 {name=l227 lab=rb7}
C {lab_pin.sym} 4220 110 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 4180 80 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 4220 80 0 1 {name=l230 lab=vss}
C {capa.sym} 4420 -240 0 0 {name=Cwoutn m=1 value=5f}
C {lab_pin.sym} 4420 -270 0 1 {name=l231 lab=outn}
C {lab_pin.sym} 4420 -210 0 1 {name=l232 lab=vss}
C {capa.sym} 4420 -80 0 0 {name=Cwoutp m=1 value=5f}
C {lab_pin.sym} 4420 -110 0 1 {name=l233 lab=outp}
C {lab_pin.sym} 4420 -50 0 1 {name=l234 lab=vss}
T {about 30 um of met2} 4440 -200 0 0 0.15 0.15 {}
T {to the sampler pair} 4440 -180 0 0 0.15 0.15 {}
