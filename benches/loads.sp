* LOGIC INPUT LOAD
* Stands for a logic input of about 6 fF with 10 fF of routing, where a block's next stage is not simulated.
.subckt logic_load in vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cout out vss 1f
Cwire in vss 10f
.ends logic_load

* SMALL LOGIC INPUT LOAD
* About 3 fF, the clock input of the demux with its routing.
.subckt small_load in vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends small_load
