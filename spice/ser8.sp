* 8:1 SERIALISER
* Bench clock phases, as 50% crossings, all at 50% duty cycle:
*   ck250  rises at 0 mod 4 ns and takes the word d0..d7
*   ck500  rises at 1.05 ns mod 2 ns, the middle of the first-level bits
*   ck1g   rises at 1.60 ns mod 1 ns, the middle of the second-level bits
* Bit 0 of a word leaves q one clock-to-q after the ck1g edge at 1.60 ns (1.64 ns at tt), and
* the next bit leaves on every following ck1g edge.
* Complements rise as their clocks fall.
.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb q vdd vss

* FIRST LEVEL
* Each stage sends its d0 in the high phase and its d1 in the low phase, so the pairing
* below puts d0..d7 in order at q.
Xa d0 d4 ck250 ck250b qa vdd vss ser2
Xb d2 d6 ck250 ck250b qb vdd vss ser2
Xc d1 d5 ck250 ck250b qc vdd vss ser2
Xd d3 d7 ck250 ck250b qd vdd vss ser2

* SECOND LEVEL
Xe qa qb ck500 ck500b qe vdd vss ser2
Xf qc qd ck500 ck500b qf vdd vss ser2

* LAST STAGE
Xg qe qf ck1g ck1gb q vdd vss ser2

* WIRE LOADS
* Stages sit in a row of about 60 um: first level, second level, last stage.
Cwqa qa vss 3f          $ about 20 um of met1
Cwqb qb vss 3f
Cwqc qc vss 3f
Cwqd qd vss 3f
Cwqe qe vss 2f          $ about 12 um of met1
Cwqf qf vss 2f
Cwck250 ck250 vss 6f    $ about 40 um of met2 to four stages
Cwck250b ck250b vss 6f
Cwck500 ck500 vss 3f    $ about 20 um of met2 to two stages
Cwck500b ck500b vss 3f
Cwck1g ck1g vss 1.5f    $ about 10 um of met2
Cwck1gb ck1gb vss 1.5f
.ends ser8
