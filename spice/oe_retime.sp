* DRIVER ENABLE RETIMER
* The logic sends a driver enable with the word it belongs to. ser8 takes that word at the next ck250 edge and
* sends its bit 0 on the ck1g edge 1.6 ns later, so the enable is taken at the same ck250 edge and handed on by
* the same clocks as one branch of ser8 (Xa, Xe, Xg). It reaches the predriver with bit 0 of its first word and
* leaves with the end of bit 7 of its last.
.subckt oe_retime oe ck250 ck250b ck500 ck500b ck1g ck1gb q vdd vss

* STAGES
* Both inputs of each stage are tied, so each passes the level it took at its own clock's rising edge.
Xa oe oe ck250 ck250b qa vdd vss ser2
Xe qa qa ck500 ck500b qe vdd vss ser2
Xg qe qe ck1g ck1gb q vdd vss ser2

* WIRE LOADS
* The three stages sit in a row beside the last stage of ser8, which shares ck1g with them.
Cwqa qa vss 3f          $ about 20 um of met1
Cwqe qe vss 2f          $ about 12 um of met1
.ends oe_retime
