* The operating point that the forced-down sweep of the earlier start-up deck landed on for sample 47
* of `signoff sim signoff/bias.toml startup --schematic --corner ff_cold_low_rhigh --samples 100
* --seed 61231` (2026-12-26, main at 9646570), copied from its run.log: the res_xhigh_po model's second
* root, with s2 and the body's first node at 1.39e8 V and every other net near its running value.
* Each value is multiplied by (mode != 0), because ngspice also applies a .nodeset to the first point
* of the uic supply ramp, which must start from 0 V.
.nodeset
+ v(xdut.s2)={(mode != 0) * 1.39034e+08}
+ v(xdut.d2)={(mode != 0) * 0.76629}
+ v(xdut.nbias)={(mode != 0) * 0.643645}
+ v(xdut.pbias)={(mode != 0) * 0.441314}
+ v(xdut.vcas)={(mode != 0) * 0.767799}
+ v(xdut.xpmir.d1)={(mode != 0) * 1.49093}
+ v(xdut.xpmir.d2_1)={(mode != 0) * 1.48951}
+ v(xdut.xpmir.d2_2)={(mode != 0) * 1.49351}
+ v(xdut.xpmir.d2_3)={(mode != 0) * 1.48661}
+ v(xdut.vpc)={(mode != 0) * 0.346361}
+ v(xdut.iref)={(mode != 0) * 0.627602}
+ v(xdut.xmnb.c1_1)={(mode != 0) * 0.0259938}
+ v(xdut.xmsu1.c1_1)={(mode != 0) * 1.56476}
+ v(xdut.xmsu1.c1_2)={(mode != 0) * 1.50113}
+ v(xdut.xmsu1.c1_3)={(mode != 0) * 1.42427}
+ v(xdut.xmsu1.c1_4)={(mode != 0) * 1.3221}
+ v(xdut.x)={(mode != 0) * 0.00579324}
+ v(xdut.xsink.d1)={(mode != 0) * 0.128839}
+ v(xdut.xsink.d2_1)={(mode != 0) * 0.131987}
+ v(xdut.xsink.d2_2)={(mode != 0) * 0.129368}
+ v(xdut.xsink.d2_3)={(mode != 0) * 0.1299}
+ v(xdut.xsink.d2_4)={(mode != 0) * 0.130579}
+ v(xdut.xr.xr1.x0.t1)={(mode != 0) * 1.39034e+08}
+ v(xdut.xr.xr1.x0.t2)={(mode != 0) * -0.223355}
