* STROBE PATH
* Write: two ser2 with tied inputs, clocked by the quadrature clock ck1gq, give DQS_t and DQS_c centred on the
* write data. Read: strx, the gate with its enable serialiser, and the delay line to the sampler clock pair.
* The leaf cells come from the netlist of the run, so none is included here.
* The supplies are vcore and vio, never vdd and vddq: with about a hundred ports ngspice takes a port that is
* named like a parameter for that parameter's value.
.subckt strobe_path g0 g1 g2 g3 g4 g5 g6 g7 ck250 ck250b ck500 ck500b ck1g ck1gb ck1gq ck1gqb oe_dqs rstn
+ bias_hi bias_lo
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33
+ sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ ck ckb dqs_t dqs_c strobe enable lvl vcore vio vss

* WRITE STROBE
* oe_dqs is retimed as oe_dq is, so the strobe drivers are on over the bits of the words it came with.
Xser_t vcore vss ck1gq ck1gqb serial_t vcore vss ser2
Xser_c vss vcore ck1gq ck1gqb serial_c vcore vss ser2
Xoe oe_dqs ck250 ck250b ck500 ck500b ck1g ck1gb oe_serial vcore vss oe_retime
Xpre_t serial_t oe_serial pu_t pd_t vcore vss predrv
Xpre_c serial_c oe_serial pu_c pd_c vcore vss predrv
Xdrv_t pu_t pd_t dqs_t vio vss drv
Xdrv_c pu_c pd_c dqs_c vio vss drv

* READ STROBE
Xrx dqs_t dqs_c strobe bias_hi bias_lo vcore vss strx
Xser_en g0 g1 g2 g3 g4 g5 g6 g7 ck250 ck250b ck500 ck500b ck1g ck1gb enable vcore vss ser8
Xgate strobe enable rstn gated lvl vcore vss gate
Xdline gated ck ckb
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33
+ sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ vcore vss dline
.ends strobe_path
