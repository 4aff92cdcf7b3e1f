# dqdly: last stage bandwidth into the sampler pair

With stages sized for their own next stage (W=30 pair, 180 uA tail), the inner stages reached 3.2 GHz at ss but the last one only 2.3 GHz. The sampler that is evaluating has its input pair fully inverted, and the two samplers present about 46 fF per input, against about 30 fF for a stage input.

Making the stages unequal would break the rule that the delay is set by the stage count alone, so every stage was scaled by 1.25x in width and current (W=36 pair, 225 uA tail, 1.25x the NMOS width, poly length cut to 0.9 um). The last stage now reaches 2.62 GHz at ss and an inner stage 3.39 GHz. The cost is about 45 uA per stage.
