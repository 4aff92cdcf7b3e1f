* MEMORY-DIE OUTPUT DRIVER
.subckt memdrv d oe pad vio vdd vss

* PHASE SPLIT
* The always-on transmission gate matches the inverter's delay, so the pull-up
* and pull-down paths have the same depth and the pad keeps its duty cycle.
XMP1 db d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 db d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 d vss dt vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 d vdd dt vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PULL-UP GATE, d AND oe
* The last inverters of both gates are kept small, so the pad edge into
* 50 ohm is about 50 ps rather than the 27 ps that the output stage allows.
* XMP5 is wider than XMP8 because the follower pull-up needs its gate a
* threshold above the pad. The pair sets the far-end duty cycle at tt.
XMP3 nu dt vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 nu oe vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 nu dt xu vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 xu oe vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 gu nu vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMN5 gu nu vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULL-DOWN GATE, NOT d AND oe
XMP6 nd db vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 nd oe vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 nd db xd vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 xd oe vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8 gd nd vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMN8 gd nd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT STAGE ON vio
XMNU vio gu pad vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=8 ad=3.248 as=4.06 pd=24.72 ps=30.9
XMND pad gd vss vss sky130_fd_pr__nfet_01v8 w=18.8 l=0.15 nf=8 ad=2.726 as=3.4075 pd=21.12 ps=26.4
.ends memdrv
