* DQ PATH
* Write: ser8, predrv and drv to the DQ pad. Read: dqdly from the same pad, the sampler pair and the demux.
* The leaf cells come from the netlist of the run, so none is included here. The supplies are vcore and
* vio, for the reason given in strobe_path.sp.
.subckt dq_path w0 w1 w2 w3 w4 w5 w6 w7 ck250 ck250b ck500 ck500b ck1g ck1gb oe_dq cal rstn vref
+ trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_f0 trim_f1 trim_f2 trim_f3 trim_f4 ck ckb
+ word0 word1 word2 word3 word4 word5 word6 word7 wclk edges0 edges1 edges2 edges3 edges4 edges5 edges6
+ dq dq_serial dly_p dly_n vcore vio vss

* WRITE
* oe_dq reaches the predriver through its retimer, with the bits of the word it came with.
Xser w0 w1 w2 w3 w4 w5 w6 w7 ck250 ck250b ck500 ck500b ck1g ck1gb dq_serial vcore vss ser8
Xoe oe_dq ck250 ck250b ck500 ck500b ck1g ck1gb oe_serial vcore vss oe_retime
Xpre dq_serial oe_serial pu pd vcore vss predrv
Xdrv pu pd dq vio vss drv

* READ
Xdly dq vref cal dly_p dly_n vcore vss dqdly
Xsamp dly_p dly_n ck ckb trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_f0 trim_f1 trim_f2 trim_f3 trim_f4
+ qr qf vcore vss sampler_pair
Xdemux qr qf ck rstn word0 word1 word2 word3 word4 word5 word6 word7 wclk
+ edges0 edges1 edges2 edges3 edges4 edges5 edges6 vcore vss demux
.ends dq_path
