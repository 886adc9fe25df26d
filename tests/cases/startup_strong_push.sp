* A push towards the res_xhigh_po model's second root on the four-segment resistor of
* tests/cases/bias_sizing.toml: every net at the running state of that sizing at tt, 1.8 V, with
* pbias at 0.67 V (copied from the operating point of a run of the earlier start-up deck's forced-down
* sweep, 2026-12-26), except s2 and the first segment's first node, which are put at 100 V. Each value
* is multiplied by (mode != 0), as in startup_false_root.sp.
.nodeset
+ v(xdut.s2)={(mode != 0) * 100}
+ v(xdut.d2)={(mode != 0) * 0.240206}
+ v(xdut.nbias)={(mode != 0) * 0.641033}
+ v(xdut.pbias)={(mode != 0) * 0.669963}
+ v(xdut.vcas)={(mode != 0) * 0.856912}
+ v(xdut.xpmir.d1)={(mode != 0) * 1.69289}
+ v(xdut.xpmir.d2_1)={(mode != 0) * 1.69285}
+ v(xdut.xpmir.d2_2)={(mode != 0) * 1.69283}
+ v(xdut.xpmir.d2_3)={(mode != 0) * 1.69314}
+ v(xdut.vpc)={(mode != 0) * 0.624211}
+ v(xdut.iref)={(mode != 0) * 0.61919}
+ v(xdut.xmnb.c1_1)={(mode != 0) * 0.0343667}
+ v(xdut.xmsu1.c1_1)={(mode != 0) * 1.72183}
+ v(xdut.xmsu1.c1_2)={(mode != 0) * 1.63216}
+ v(xdut.xmsu1.c1_3)={(mode != 0) * 1.52427}
+ v(xdut.xmsu1.c1_4)={(mode != 0) * 1.38022}
+ v(xdut.x)={(mode != 0) * 0.00791571}
+ v(xdut.xsink.d1)={(mode != 0) * 0.212985}
+ v(xdut.xsink.d2_1)={(mode != 0) * 0.214799}
+ v(xdut.xsink.d2_2)={(mode != 0) * 0.214799}
+ v(xdut.xsink.d2_3)={(mode != 0) * 0.214799}
+ v(xdut.xsink.d2_4)={(mode != 0) * 0.214799}
+ v(xdut.xr.xr1.x0.t1)={(mode != 0) * 100}
+ v(xdut.xr.xr1.x0.t2)={(mode != 0) * 0.0436681}
+ v(xdut.xr.j1)={(mode != 0) * 0.0434981}
+ v(xdut.xr.j2)={(mode != 0) * 0.0289988}
+ v(xdut.xr.xr2.x0.t1)={(mode != 0) * 0.0291689}
+ v(xdut.xr.xr2.x0.t2)={(mode != 0) * 0.043328}
+ v(xdut.xr.xr3.x0.t1)={(mode != 0) * 0.0288288}
+ v(xdut.xr.xr3.x0.t2)={(mode != 0) * 0.0146694}
+ v(xdut.xr.j3)={(mode != 0) * 0.0144994}
+ v(xdut.xr.xr4.x0.t1)={(mode != 0) * 0.000170007}
+ v(xdut.xr.xr4.x0.t2)={(mode != 0) * 0.0143294}
