v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK PATH} -760 -1000 0 0 0.4 0.4 {}
T {Four inverters and a transmission gate. The inverters (about 120 ps at tt) give the latch time} -760 -960 0 0 0.2 0.2 {}
T {to close and resolve before ckd reaches out. With two inverters a band of enable phases about} -760 -940 0 0 0.2 0.2 {}
T {4 ps wide still gave late, narrow pulses.} -760 -920 0 0 0.2 0.2 {}
T {small first stage} -500 -725 0 0 0.2 0.2 {}
T {for a low ck load} -500 -705 0 0 0.2 0.2 {}
T {taper of about} -200 -725 0 0 0.2 0.2 {}
T {1.5 per stage} -200 -705 0 0 0.2 0.2 {}
T {drives out through the output gate,} 400 -725 0 0 0.2 0.2 {}
T {N/P ratio trimmed for equal rise and fall} 400 -705 0 0 0.2 0.2 {}
T {Cwck: about 10 um of met1 between MI1 and the window gate} -740 -440 0 0 0.2 0.2 {}
T {Cwckd: about 15 um of met1 to the output gate and window gate} 560 -440 0 0 0.2 0.2 {}
T {output gate, on while the latched enable s is high} 960 -770 0 0 0.2 0.2 {}
T {Cwout: about 20 um of met1 inside the cell} 1000 -440 0 0 0.2 0.2 {}
T {holds out low while the gate} 1200 -600 0 0 0.2 0.2 {}
T {is off or in reset} 1200 -580 0 0 0.2 0.2 {}
T {LATCH WINDOW} 200 -330 0 0 0.4 0.4 {}
T {t = nor(ck, ckd). It falls as soon as ck rises and rises only after ckd has fallen,} 200 -290 0 0 0.2 0.2 {}
T {so the latch is never open while out can be high.} 200 -270 0 0 0.2 0.2 {}
T {ck pull-down MTN1 closes the latch early} -540 20 0 0 0.2 0.2 {}
T {complement for the p-side input gate} 60 -225 0 0 0.2 0.2 {}
T {ENABLE LATCH} 1140 200 0 0 0.4 0.4 {}
T {Transparent while t is high. s drives the output gate directly, so nothing sits between} 1140 240 0 0 0.2 0.2 {}
T {the storage node and out. sk is a light copy of sb for the keeper, so the keeper never} 1140 260 0 0 0.2 0.2 {}
T {acts on a stale value of the heavily loaded sb.} 1140 280 0 0 0.2 0.2 {}
T {MC1: input buffer, small load on the ser2 output} -500 555 0 0 0.2 0.2 {}
T {sharp edge into s, strong enough} -200 275 0 0 0.2 0.2 {}
T {to overwrite the keeper} -200 295 0 0 0.2 0.2 {}
T {input gate, five times the keeper} 140 470 0 0 0.2 0.2 {}
T {so a write wins at ss} 140 490 0 0 0.2 0.2 {}
T {sb = nand(s, rstn) drives the p-side output gate} 310 660 0 0 0.2 0.2 {}
T {sk = nand(s, rstn), keeper input only,} 880 420 0 0 0.2 0.2 {}
T {fast so the loop resolves quickly} 880 440 0 0 0.2 0.2 {}
T {once the latch closes} 880 460 0 0 0.2 0.2 {}
T {KEEPER AND RESET} 1140 720 0 0 0.4 0.4 {}
T {The keeper is not clocked. A clocked keeper, with its two series devices, regenerated too} 1140 760 0 0 0.2 0.2 {}
T {slowly after a close in mid-transition. The input gate overwrites it while t is high. With} 1140 780 0 0 0.2 0.2 {}
T {rstn low, sb and sk go high at once, out is pulled low, and the keeper clears s as soon as} 1140 800 0 0 0.2 0.2 {}
T {the latch closes.} 1140 820 0 0 0.2 0.2 {}
T {Cws: about 8 um of met1 to the output gate} 300 1000 0 0 0.2 0.2 {}
T {weak keeper, a fifth of the input gate} 770 870 0 0 0.2 0.2 {}
T {so a write wins at ss} 770 890 0 0 0.2 0.2 {}
T {LEVEL FLOP} -760 1080 0 0 0.4 0.4 {}
T {lvl takes the strobe level on each rising edge of en: the master follows ck while en is low} -760 1120 0 0 0.2 0.2 {}
T {and the slave passes it while en is high. Both feedback gates are clocked, so no write fights} -760 1140 0 0 0.2 0.2 {}
T {them. rstn low forces the slave and, while en is high, the master too, so lvl stays 0 after it.} -760 1160 0 0 0.2 0.2 {}
T {Its clocks come from enc through two small local inverters, so en and the latch input barely see it.} -760 1180 0 0 0.2 0.2 {}
T {Cwckl: about 6 um of met1 from ck to the flop} -740 1560 0 0 0.2 0.2 {}
T {smallest inverter with a mid-rail threshold, about 2 fF on ck} -640 1210 0 0 0.2 0.2 {}
T {mid-rail threshold, so both strobe edges} -240 1215 0 0 0.2 0.2 {}
T {are taken alike} -240 1235 0 0 0.2 0.2 {}
T {master feedback, minimum devices: it only holds the node} -340 2200 0 0 0.2 0.2 {}
T {transmission gates minimum,} 120 1215 0 0 0.2 0.2 {}
T {the clocks see little load} 120 1235 0 0 0.2 0.2 {}
T {slave_b = nand(slave, rstn)} 580 1440 0 0 0.2 0.2 {}
T {slave keeper, minimum devices} 300 2180 0 0 0.2 0.2 {}
T {drives the wire to the logic} 920 1300 0 0 0.2 0.2 {}
T {Cwlvl: about 6 um of met1 inside the cell} 880 1570 0 0 0.2 0.2 {}
T {local clocks: the first inverter is a light load on enc, a strong node,} -740 2010 0 0 0.2 0.2 {}
T {so the enable path into the latch barely moves} -740 2030 0 0 0.2 0.2 {}
N -700 -800 -540 -800 {}
N -540 -800 -520 -800 {}
N -520 -800 -240 -800 {}
N -240 -800 -220 -800 {}
N -220 -800 60 -800 {}
N 60 -800 80 -800 {}
N 80 -800 360 -800 {}
N 360 -800 380 -800 {}
N 380 -800 1200 -800 {}
N -700 -470 -680 -470 {}
N -680 -470 -540 -470 {}
N -540 -470 -520 -470 {}
N -520 -470 -240 -470 {}
N -240 -470 -220 -470 {}
N -220 -470 60 -470 {}
N 60 -470 80 -470 {}
N 80 -470 360 -470 {}
N 360 -470 380 -470 {}
N 380 -470 760 -470 {}
N 760 -470 1040 -470 {}
N 1040 -470 1160 -470 {}
N 1160 -470 1180 -470 {}
N 1180 -470 1200 -470 {}
N -580 -700 -600 -700 {}
N -600 -700 -600 -640 {}
N -600 -640 -600 -580 {}
N -600 -580 -580 -580 {}
N -540 -670 -540 -640 {}
N -540 -640 -540 -610 {}
N -540 -730 -540 -800 {}
N -540 -700 -520 -700 {}
N -520 -700 -520 -800 {}
N -540 -550 -540 -470 {}
N -540 -580 -520 -580 {}
N -520 -580 -520 -470 {}
N -280 -700 -300 -700 {}
N -300 -700 -300 -640 {}
N -300 -640 -300 -580 {}
N -300 -580 -280 -580 {}
N -240 -670 -240 -640 {}
N -240 -640 -240 -610 {}
N -240 -730 -240 -800 {}
N -240 -700 -220 -700 {}
N -220 -700 -220 -800 {}
N -240 -550 -240 -470 {}
N -240 -580 -220 -580 {}
N -220 -580 -220 -470 {}
N 20 -700 0 -700 {}
N 0 -700 0 -640 {}
N 0 -640 0 -580 {}
N 0 -580 20 -580 {}
N 60 -670 60 -640 {}
N 60 -640 60 -610 {}
N 60 -730 60 -800 {}
N 60 -700 80 -700 {}
N 80 -700 80 -800 {}
N 60 -550 60 -470 {}
N 60 -580 80 -580 {}
N 80 -580 80 -470 {}
N 320 -700 300 -700 {}
N 300 -700 300 -640 {}
N 300 -640 300 -580 {}
N 300 -580 320 -580 {}
N 360 -670 360 -640 {}
N 360 -640 360 -610 {}
N 360 -730 360 -800 {}
N 360 -700 380 -700 {}
N 380 -700 380 -800 {}
N 360 -550 360 -470 {}
N 360 -580 380 -580 {}
N 380 -580 380 -470 {}
N -760 -640 -680 -640 {}
N -680 -640 -600 -640 {}
N -540 -640 -460 -640 {}
N -460 -640 -300 -640 {}
N -240 -640 -160 -640 {}
N -160 -640 0 -640 {}
N 60 -640 140 -640 {}
N 140 -640 300 -640 {}
N -680 -580 -680 -470 {}
N 870 -700 870 -640 {}
N 870 -640 870 -580 {}
N 930 -700 930 -640 {}
N 930 -640 930 -580 {}
N 900 -740 900 -760 {}
N 900 -540 900 -520 {}
N 900 -700 900 -680 {}
N 900 -580 900 -600 {}
N 360 -640 440 -640 {}
N 440 -640 760 -640 {}
N 760 -640 870 -640 {}
N 760 -580 760 -470 {}
N 930 -640 1040 -640 {}
N 1040 -640 1160 -640 {}
N 1160 -640 1360 -640 {}
N 1040 -580 1040 -470 {}
N 1160 -640 1160 -590 {}
N 1160 -530 1160 -470 {}
N 1160 -560 1180 -560 {}
N 1180 -560 1180 -470 {}
N 1120 -560 1090 -560 {}
N -560 -360 -480 -360 {}
N -480 -360 -460 -360 {}
N -460 -360 20 -360 {}
N 20 -360 40 -360 {}
N 40 -360 80 -360 {}
N -560 0 -480 0 {}
N -480 0 -460 0 {}
N -460 0 -280 0 {}
N -280 0 -260 0 {}
N -260 0 20 0 {}
N 20 0 40 0 {}
N 40 0 80 0 {}
N -480 -330 -480 -360 {}
N -480 -270 -480 -250 {}
N -480 -250 -480 -230 {}
N -480 -170 -480 -140 {}
N -480 -140 -480 -110 {}
N -480 -140 -280 -140 {}
N -280 -140 -280 -110 {}
N -480 -50 -480 0 {}
N -280 -50 -280 0 {}
N -480 -300 -460 -300 {}
N -460 -300 -460 -360 {}
N -480 -200 -460 -200 {}
N -460 -200 -460 -300 {}
N -480 -80 -460 -80 {}
N -460 -80 -460 0 {}
N -280 -80 -260 -80 {}
N -260 -80 -260 0 {}
N -520 -300 -550 -300 {}
N -520 -200 -540 -200 {}
N -540 -200 -540 -140 {}
N -540 -140 -540 -80 {}
N -540 -80 -520 -80 {}
N -540 -140 -580 -140 {}
N -320 -80 -350 -80 {}
N -20 -200 -40 -200 {}
N -40 -200 -40 -140 {}
N -40 -140 -40 -80 {}
N -40 -80 -20 -80 {}
N 20 -170 20 -140 {}
N 20 -140 20 -110 {}
N 20 -230 20 -360 {}
N 20 -200 40 -200 {}
N 40 -200 40 -360 {}
N 20 -50 20 0 {}
N 20 -80 40 -80 {}
N 40 -80 40 0 {}
N -280 -140 -160 -140 {}
N -160 -140 -40 -140 {}
N -160 -140 -160 -180 {}
N 20 -140 100 -140 {}
N -640 240 -540 240 {}
N -540 240 -520 240 {}
N -520 240 -240 240 {}
N -240 240 -220 240 {}
N -220 240 -180 240 {}
N -640 520 -540 520 {}
N -540 520 -520 520 {}
N -520 520 -240 520 {}
N -240 520 -220 520 {}
N -220 520 -100 520 {}
N -100 520 -80 520 {}
N -580 320 -600 320 {}
N -600 320 -600 380 {}
N -600 380 -600 440 {}
N -600 440 -580 440 {}
N -540 350 -540 380 {}
N -540 380 -540 410 {}
N -540 290 -540 240 {}
N -540 320 -520 320 {}
N -520 320 -520 240 {}
N -540 470 -540 520 {}
N -540 440 -520 440 {}
N -520 440 -520 520 {}
N -280 320 -300 320 {}
N -300 320 -300 380 {}
N -300 380 -300 440 {}
N -300 440 -280 440 {}
N -240 350 -240 380 {}
N -240 380 -240 410 {}
N -240 290 -240 240 {}
N -240 320 -220 320 {}
N -220 320 -220 240 {}
N -240 470 -240 520 {}
N -240 440 -220 440 {}
N -220 440 -220 520 {}
N -760 380 -600 380 {}
N -540 380 -500 380 {}
N -500 380 -300 380 {}
N 70 320 70 380 {}
N 70 380 70 440 {}
N 130 320 130 380 {}
N 130 380 130 440 {}
N 100 280 100 260 {}
N 100 480 100 500 {}
N 100 320 100 340 {}
N 100 440 100 420 {}
N -240 380 -180 380 {}
N -180 380 -100 380 {}
N -100 380 -40 380 {}
N -40 380 70 380 {}
N -100 440 -100 520 {}
N -40 380 -40 460 {}
N 130 380 200 380 {}
N 200 380 240 380 {}
N 240 380 300 380 {}
N 300 380 360 380 {}
N 380 240 420 240 {}
N 420 240 440 240 {}
N 440 240 580 240 {}
N 580 240 600 240 {}
N 600 240 620 240 {}
N 300 640 420 640 {}
N 420 640 440 640 {}
N 440 640 620 640 {}
N 420 290 420 240 {}
N 580 290 580 240 {}
N 420 320 440 320 {}
N 440 320 440 240 {}
N 580 320 600 320 {}
N 600 320 600 240 {}
N 420 350 580 350 {}
N 420 350 420 410 {}
N 420 470 420 500 {}
N 420 500 420 530 {}
N 420 590 420 640 {}
N 420 440 440 440 {}
N 440 440 440 560 {}
N 440 560 440 640 {}
N 420 560 440 560 {}
N 380 320 360 320 {}
N 360 320 360 380 {}
N 360 380 360 440 {}
N 360 440 380 440 {}
N 540 320 510 320 {}
N 300 560 380 560 {}
N 580 350 660 350 {}
N 240 380 240 200 {}
N 240 200 760 200 {}
N 760 200 760 320 {}
N 800 240 820 240 {}
N 820 240 840 240 {}
N 840 240 980 240 {}
N 980 240 1000 240 {}
N 800 640 820 640 {}
N 820 640 840 640 {}
N 840 640 860 640 {}
N 820 290 820 240 {}
N 980 290 980 240 {}
N 820 320 840 320 {}
N 840 320 840 240 {}
N 980 320 1000 320 {}
N 1000 320 1000 240 {}
N 820 350 980 350 {}
N 820 350 820 410 {}
N 820 470 820 500 {}
N 820 500 820 530 {}
N 820 590 820 640 {}
N 820 440 840 440 {}
N 840 440 840 560 {}
N 840 560 840 640 {}
N 820 560 840 560 {}
N 760 320 780 320 {}
N 760 320 760 440 {}
N 760 440 780 440 {}
N 940 320 910 320 {}
N 780 560 750 560 {}
N 640 720 660 720 {}
N 660 720 680 720 {}
N 680 720 700 720 {}
N 400 980 460 980 {}
N 460 980 660 980 {}
N 660 980 680 980 {}
N 680 980 700 980 {}
N 680 750 680 720 {}
N 680 810 680 840 {}
N 680 840 680 870 {}
N 680 930 680 980 {}
N 680 780 660 780 {}
N 660 780 660 720 {}
N 680 900 660 900 {}
N 660 900 660 980 {}
N 720 780 740 780 {}
N 740 780 740 840 {}
N 740 840 740 900 {}
N 740 900 720 900 {}
N 980 350 1060 350 {}
N 1060 350 1060 600 {}
N 1060 600 1060 840 {}
N 1060 840 740 840 {}
N 200 380 200 840 {}
N 200 840 460 840 {}
N 460 840 680 840 {}
N 460 900 460 980 {}
N -620 1260 -540 1260 {}
N -540 1260 -520 1260 {}
N -520 1260 -500 1260 {}
N -700 1540 -660 1540 {}
N -660 1540 -540 1540 {}
N -540 1540 -520 1540 {}
N -520 1540 -500 1540 {}
N -580 1340 -600 1340 {}
N -600 1340 -600 1400 {}
N -600 1400 -600 1460 {}
N -600 1460 -580 1460 {}
N -540 1370 -540 1400 {}
N -540 1400 -540 1430 {}
N -540 1310 -540 1260 {}
N -540 1340 -520 1340 {}
N -520 1340 -520 1260 {}
N -540 1490 -540 1540 {}
N -540 1460 -520 1460 {}
N -520 1460 -520 1540 {}
N -720 1400 -660 1400 {}
N -660 1400 -600 1400 {}
N -660 1460 -660 1540 {}
N -430 1340 -430 1400 {}
N -430 1400 -430 1460 {}
N -370 1340 -370 1400 {}
N -370 1400 -370 1460 {}
N -400 1300 -400 1280 {}
N -400 1500 -400 1520 {}
N -400 1340 -400 1360 {}
N -400 1460 -400 1440 {}
N -540 1400 -480 1400 {}
N -480 1400 -430 1400 {}
N -180 1260 -120 1260 {}
N -120 1260 -100 1260 {}
N -100 1260 -80 1260 {}
N -180 1540 -120 1540 {}
N -120 1540 -100 1540 {}
N -100 1540 -80 1540 {}
N -160 1340 -180 1340 {}
N -180 1340 -180 1400 {}
N -180 1400 -180 1460 {}
N -180 1460 -160 1460 {}
N -120 1370 -120 1400 {}
N -120 1400 -120 1430 {}
N -120 1310 -120 1260 {}
N -120 1340 -100 1340 {}
N -100 1340 -100 1260 {}
N -120 1490 -120 1540 {}
N -120 1460 -100 1460 {}
N -100 1460 -100 1540 {}
N -370 1400 -280 1400 {}
N -280 1400 -240 1400 {}
N -240 1400 -180 1400 {}
N 0 1670 0 1650 {}
N 0 1730 0 1750 {}
N 0 1750 0 1770 {}
N -200 1770 0 1770 {}
N -200 1830 0 1830 {}
N 0 1830 0 1860 {}
N 0 1860 0 1890 {}
N 0 1950 0 1970 {}
N 0 1970 0 1990 {}
N 0 2050 0 2070 {}
N 0 2070 0 2090 {}
N 0 2150 0 2170 {}
N 0 1700 -20 1700 {}
N 0 1800 -20 1800 {}
N -200 1800 -220 1800 {}
N 0 1920 -20 1920 {}
N 0 2020 -20 2020 {}
N 0 2120 -20 2120 {}
N 40 1700 70 1700 {}
N -160 1800 -130 1800 {}
N 40 1800 60 1800 {}
N 60 1800 60 1860 {}
N 60 1860 60 1920 {}
N 60 1920 40 1920 {}
N 40 2020 70 2020 {}
N 40 2120 70 2120 {}
N -280 1400 -280 1860 {}
N -280 1860 0 1860 {}
N 230 1340 230 1400 {}
N 230 1400 230 1460 {}
N 290 1340 290 1400 {}
N 290 1400 290 1460 {}
N 260 1300 260 1280 {}
N 260 1500 260 1520 {}
N 260 1340 260 1360 {}
N 260 1460 260 1440 {}
N -120 1400 40 1400 {}
N 40 1400 140 1400 {}
N 140 1400 230 1400 {}
N 140 1400 140 1860 {}
N 140 1860 60 1860 {}
N 480 1260 520 1260 {}
N 520 1260 540 1260 {}
N 540 1260 680 1260 {}
N 680 1260 700 1260 {}
N 480 1660 520 1660 {}
N 520 1660 540 1660 {}
N 540 1660 560 1660 {}
N 520 1310 520 1260 {}
N 680 1310 680 1260 {}
N 520 1340 540 1340 {}
N 540 1340 540 1260 {}
N 680 1340 700 1340 {}
N 700 1340 700 1260 {}
N 520 1370 680 1370 {}
N 520 1370 520 1430 {}
N 520 1490 520 1520 {}
N 520 1520 520 1550 {}
N 520 1610 520 1660 {}
N 520 1460 540 1460 {}
N 540 1460 540 1580 {}
N 540 1580 540 1660 {}
N 520 1580 540 1580 {}
N 480 1340 460 1340 {}
N 460 1340 460 1400 {}
N 460 1400 460 1460 {}
N 460 1460 480 1460 {}
N 290 1400 320 1400 {}
N 320 1400 380 1400 {}
N 380 1400 460 1400 {}
N 640 1340 630 1340 {}
N 480 1580 450 1580 {}
N 400 1730 400 1710 {}
N 400 1790 400 1810 {}
N 400 1810 400 1830 {}
N 400 1890 400 1920 {}
N 400 1920 400 1950 {}
N 400 2010 400 2030 {}
N 400 2030 400 2050 {}
N 400 2110 400 2130 {}
N 400 1760 380 1760 {}
N 400 1860 380 1860 {}
N 400 1980 380 1980 {}
N 400 2080 380 2080 {}
N 440 1760 470 1760 {}
N 440 1860 460 1860 {}
N 460 1860 460 1920 {}
N 460 1920 460 1980 {}
N 460 1980 440 1980 {}
N 440 2080 470 2080 {}
N 320 1400 320 1920 {}
N 320 1920 400 1920 {}
N 800 1260 880 1260 {}
N 880 1260 900 1260 {}
N 900 1260 920 1260 {}
N 800 1540 880 1540 {}
N 880 1540 900 1540 {}
N 900 1540 1000 1540 {}
N 1000 1540 1020 1540 {}
N 840 1340 820 1340 {}
N 820 1340 820 1400 {}
N 820 1400 820 1460 {}
N 820 1460 840 1460 {}
N 880 1370 880 1400 {}
N 880 1400 880 1430 {}
N 880 1310 880 1260 {}
N 880 1340 900 1340 {}
N 900 1340 900 1260 {}
N 880 1490 880 1540 {}
N 880 1460 900 1460 {}
N 900 1460 900 1540 {}
N 680 1370 720 1370 {}
N 720 1370 760 1370 {}
N 760 1370 760 1400 {}
N 760 1400 820 1400 {}
N 760 1400 760 1920 {}
N 760 1920 460 1920 {}
N 880 1400 1000 1400 {}
N 1000 1400 1100 1400 {}
N 1000 1460 1000 1540 {}
N -680 1700 -600 1700 {}
N -600 1700 -580 1700 {}
N -580 1700 -400 1700 {}
N -400 1700 -380 1700 {}
N -380 1700 -340 1700 {}
N -680 1980 -600 1980 {}
N -600 1980 -580 1980 {}
N -580 1980 -400 1980 {}
N -400 1980 -380 1980 {}
N -380 1980 -340 1980 {}
N -640 1780 -660 1780 {}
N -660 1780 -660 1840 {}
N -660 1840 -660 1900 {}
N -660 1900 -640 1900 {}
N -600 1810 -600 1840 {}
N -600 1840 -600 1870 {}
N -600 1750 -600 1700 {}
N -600 1780 -580 1780 {}
N -580 1780 -580 1700 {}
N -600 1930 -600 1980 {}
N -600 1900 -580 1900 {}
N -580 1900 -580 1980 {}
N -440 1780 -460 1780 {}
N -460 1780 -460 1840 {}
N -460 1840 -460 1900 {}
N -460 1900 -440 1900 {}
N -400 1810 -400 1840 {}
N -400 1840 -400 1870 {}
N -400 1750 -400 1700 {}
N -400 1780 -380 1780 {}
N -380 1780 -380 1700 {}
N -400 1930 -400 1980 {}
N -400 1900 -380 1900 {}
N -380 1900 -380 1980 {}
N -720 1840 -660 1840 {}
N -600 1840 -520 1840 {}
N -520 1840 -460 1840 {}
N -520 1840 -520 1900 {}
N -400 1840 -340 1840 {}
C {ipin.sym} -760 -640 0 0 {name=p1 lab=ck}
C {ipin.sym} -760 380 0 0 {name=p2 lab=en}
C {ipin.sym} 300 560 0 0 {name=p3 lab=rstn}
C {opin.sym} 1360 -640 0 0 {name=p4 lab=out}
C {opin.sym} 1100 1400 0 0 {name=p5 lab=lvl}
C {iopin.sym} -700 -800 0 1 {name=p6 lab=vdd}
C {iopin.sym} -700 -470 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -560 -700 0 0 {name=MI1P L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 -580 0 0 {name=MI1N L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -260 -700 0 0 {name=MI2P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -260 -580 0 0 {name=MI2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 -700 0 0 {name=MI3P L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 -580 0 0 {name=MI3N L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -700 0 0 {name=MI4P L=0.15 W=9.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -580 0 0 {name=MI4N L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -460 -640 0 0 {name=l1 sig_type=std_logic lab=ck1}
C {lab_wire.sym} -160 -640 0 0 {name=l2 sig_type=std_logic lab=ck2}
C {lab_wire.sym} 140 -640 0 0 {name=l3 sig_type=std_logic lab=ck3}
C {lab_wire.sym} 440 -640 0 0 {name=l4 sig_type=std_logic lab=ckd}
C {capa.sym} -680 -610 0 0 {name=Cwck m=1 value=1.5f}
C {sky130_fd_pr/nfet_01v8.sym} 900 -720 3 1 {name=MON L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -560 1 1 {name=MOP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -760 1 0 {name=l5 sig_type=std_logic lab=s}
C {lab_pin.sym} 900 -520 3 0 {name=l6 sig_type=std_logic lab=sb}
C {lab_pin.sym} 900 -680 3 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -600 1 0 {name=l8 sig_type=std_logic lab=vdd}
C {capa.sym} 760 -610 0 0 {name=Cwckd m=1 value=2f}
C {capa.sym} 1040 -610 0 0 {name=Cwout m=1 value=3f}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -560 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 -560 0 0 {name=l9 sig_type=std_logic lab=sb}
C {lab_pin.sym} -560 -360 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -300 0 0 {name=MTP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=MTP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 -80 0 0 {name=MTN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 -80 0 0 {name=MTN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -480 -250 0 0 {name=l12 sig_type=std_logic lab=window}
C {lab_pin.sym} -550 -300 0 0 {name=l13 sig_type=std_logic lab=ckd}
C {lab_pin.sym} -580 -140 0 0 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} -350 -80 0 0 {name=l15 sig_type=std_logic lab=ckd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MTBP L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MTBN L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -180 1 0 {name=l16 sig_type=std_logic lab=t}
C {lab_pin.sym} 100 -140 0 1 {name=l17 sig_type=std_logic lab=tb}
C {lab_pin.sym} -640 240 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -640 520 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -560 320 0 0 {name=MC1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 440 0 0 {name=MC1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -260 320 0 0 {name=MC2P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -260 440 0 0 {name=MC2N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -500 380 0 0 {name=l20 sig_type=std_logic lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 3 1 {name=MSN L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 460 1 1 {name=MSP L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 260 1 0 {name=l21 sig_type=std_logic lab=t}
C {lab_pin.sym} 100 500 3 0 {name=l22 sig_type=std_logic lab=tb}
C {lab_pin.sym} 100 340 3 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 420 1 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -180 380 0 0 {name=l25 sig_type=std_logic lab=enc}
C {capa.sym} -100 410 0 0 {name=Cwenc m=1 value=1f}
C {lab_pin.sym} -40 460 3 0 {name=l26 sig_type=std_logic lab=enc}
C {lab_wire.sym} 300 380 0 0 {name=l27 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 240 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 640 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MQP1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 320 0 0 {name=MQP2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=MQN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=MQN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 420 500 0 0 {name=l30 sig_type=std_logic lab=nand_q}
C {lab_pin.sym} 510 320 0 0 {name=l31 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 660 350 0 1 {name=l32 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1000 240 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 640 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=MAP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 320 0 0 {name=MAP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=MAN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=MAN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 820 500 0 0 {name=l35 sig_type=std_logic lab=nand_k}
C {lab_pin.sym} 910 320 0 0 {name=l36 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 750 560 0 0 {name=l37 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 700 720 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 980 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 780 0 1 {name=MKP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 1 {name=MKN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1060 600 0 0 {name=l40 sig_type=std_logic lab=sk}
C {capa.sym} 460 870 0 0 {name=Cws m=1 value=1f}
C {lab_pin.sym} -500 1260 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 1540 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -560 1340 0 0 {name=MLIP L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 1460 0 0 {name=MLIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 1400 0 0 {name=l43 sig_type=std_logic lab=ck}
C {capa.sym} -660 1430 0 0 {name=Cwckl m=1 value=1f}
C {sky130_fd_pr/nfet_01v8.sym} -400 1320 3 1 {name=MLMN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -400 1480 1 1 {name=MLMP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 1280 1 0 {name=l44 sig_type=std_logic lab=enb_l}
C {lab_pin.sym} -400 1520 3 0 {name=l45 sig_type=std_logic lab=en_l}
C {lab_pin.sym} -400 1360 3 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 1440 1 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -480 1400 0 0 {name=l48 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} -80 1260 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 1540 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -140 1340 0 0 {name=MLFP L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 1460 0 0 {name=MLFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -240 1400 0 0 {name=l51 sig_type=std_logic lab=master}
C {sky130_fd_pr/pfet_01v8.sym} 20 1700 0 1 {name=MLBPC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 1800 0 1 {name=MLBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -180 1800 0 1 {name=MLBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 1920 0 1 {name=MLBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 2020 0 1 {name=MLBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 2120 0 1 {name=MLBNC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 1650 1 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 0 1750 0 0 {name=l53 sig_type=std_logic lab=master_up}
C {lab_wire.sym} 0 1970 0 0 {name=l54 sig_type=std_logic lab=master_dn}
C {lab_wire.sym} 0 2070 0 0 {name=l55 sig_type=std_logic lab=master_rst}
C {lab_pin.sym} 0 2170 3 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1700 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 1800 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1920 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2020 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2120 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 70 1700 0 1 {name=l63 sig_type=std_logic lab=enb_l}
C {lab_pin.sym} -130 1800 0 1 {name=l64 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 70 2020 0 1 {name=l65 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 70 2120 0 1 {name=l66 sig_type=std_logic lab=en_l}
C {sky130_fd_pr/nfet_01v8.sym} 260 1320 3 1 {name=MLSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 1480 1 1 {name=MLSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1280 1 0 {name=l67 sig_type=std_logic lab=en_l}
C {lab_pin.sym} 260 1520 3 0 {name=l68 sig_type=std_logic lab=enb_l}
C {lab_pin.sym} 260 1360 3 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1440 1 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 40 1400 0 0 {name=l71 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 700 1260 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1660 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1340 0 0 {name=MLQP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 1340 0 0 {name=MLQP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 1460 0 0 {name=MLQN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 1580 0 0 {name=MLQN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 520 1520 0 0 {name=l74 sig_type=std_logic lab=nand_l}
C {lab_wire.sym} 380 1400 0 0 {name=l75 sig_type=std_logic lab=slave}
C {lab_pin.sym} 630 1340 0 0 {name=l76 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 450 1580 0 0 {name=l77 sig_type=std_logic lab=rstn}
C {sky130_fd_pr/pfet_01v8.sym} 420 1760 0 1 {name=MLKPC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 1860 0 1 {name=MLKP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 1980 0 1 {name=MLKN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 2080 0 1 {name=MLKNC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1710 1 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 400 1810 0 0 {name=l79 sig_type=std_logic lab=slave_up}
C {lab_wire.sym} 400 2030 0 0 {name=l80 sig_type=std_logic lab=slave_dn}
C {lab_pin.sym} 400 2130 3 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1760 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1860 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1980 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2080 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 1760 0 1 {name=l86 sig_type=std_logic lab=en_l}
C {lab_pin.sym} 470 2080 0 1 {name=l87 sig_type=std_logic lab=enb_l}
C {lab_pin.sym} 920 1260 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1540 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 1340 0 0 {name=MLOP L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 1460 0 0 {name=MLON L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 720 1370 0 0 {name=l90 sig_type=std_logic lab=slave_b}
C {capa.sym} 1000 1430 0 0 {name=Cwlvl m=1 value=1f}
C {lab_pin.sym} -340 1700 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 1980 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -620 1780 0 0 {name=MLC1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 1900 0 0 {name=MLC1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -420 1780 0 0 {name=MLC2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 1900 0 0 {name=MLC2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 1840 0 0 {name=l93 sig_type=std_logic lab=enc}
C {lab_pin.sym} -520 1900 3 0 {name=l94 sig_type=std_logic lab=enb_l}
C {lab_pin.sym} -340 1840 0 1 {name=l95 sig_type=std_logic lab=en_l}
