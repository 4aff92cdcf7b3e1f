* DATA SLICE
* One DQ bit and its strobe: the reference ladder, the DQ path and the strobe path. The supplies are vcore
* (1.8 V) and vio (VDDQ), for the reason given in strobe_path.sp.
.subckt slice w0 w1 w2 w3 w4 w5 w6 w7 g0 g1 g2 g3 g4 g5 g6 g7
+ ck250 ck250b ck500 ck500b ck1g ck1gb ck1gq ck1gqb oe_dq oe_dqs cal rstn
+ trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_f0 trim_f1 trim_f2 trim_f3 trim_f4
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33
+ sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ word0 word1 word2 word3 word4 word5 word6 word7 wclk edges0 edges1 edges2 edges3 edges4 edges5 edges6 lvl
+ dq dqs_t dqs_c vcore vio vss

Xvref vref bias_hi bias_lo vio vss vref

Xdq w0 w1 w2 w3 w4 w5 w6 w7 ck250 ck250b ck500 ck500b ck1g ck1gb oe_dq cal rstn vref
+ trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_f0 trim_f1 trim_f2 trim_f3 trim_f4 ck ckb
+ word0 word1 word2 word3 word4 word5 word6 word7 wclk edges0 edges1 edges2 edges3 edges4 edges5 edges6
+ dq dq_serial dly_p dly_n vcore vio vss dq_path

Xstrobe g0 g1 g2 g3 g4 g5 g6 g7 ck250 ck250b ck500 ck500b ck1g ck1gb ck1gq ck1gqb oe_dqs rstn
+ bias_hi bias_lo
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33
+ sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ ck ckb dqs_t dqs_c strobe enable lvl vcore vio vss strobe_path
.ends slice
