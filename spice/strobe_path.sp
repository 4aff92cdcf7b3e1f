* STROBE PATH
* Write: two ser2 with tied inputs, clocked by the quadrature clock ck1gq, give DQS_t and DQS_c centred on the
* write data. Read: strx, the gate with its enable serialiser, and the delay line to the sampler clock pair.
* The leaf cells come from the netlist of the run, so none is included here.
.subckt strobe_path g0 g1 g2 g3 g4 g5 g6 g7 ck250 ck250b ck500 ck500b ck1g ck1gb ck1gq ck1gqb oe_dqs rstn
+ bias_hi bias_lo
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33
+ sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49
+ sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 sel65
+ sel66 sel67 sel68 sel69
+ ck ckb dqs_t dqs_c strobe enable vdd vddq vss

* WRITE STROBE
Xser_t vdd vss ck1gq ck1gqb serial_t vdd vss ser2
Xser_c vss vdd ck1gq ck1gqb serial_c vdd vss ser2
Xpre_t serial_t oe_dqs pu_t pd_t vdd vss predrv
Xpre_c serial_c oe_dqs pu_c pd_c vdd vss predrv
Xdrv_t pu_t pd_t dqs_t vddq vss drv
Xdrv_c pu_c pd_c dqs_c vddq vss drv

* READ STROBE
Xrx dqs_t dqs_c strobe bias_hi bias_lo vdd vss strx
Xser_en g0 g1 g2 g3 g4 g5 g6 g7 ck250 ck250b ck500 ck500b ck1g ck1gb enable vdd vss ser8
Xgate strobe enable rstn gated vdd vss gate
Xdline gated ck ckb
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33
+ sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49
+ sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 sel65
+ sel66 sel67 sel68 sel69
+ vdd vss dline
.ends strobe_path
