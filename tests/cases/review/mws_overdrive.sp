* mws_overdrive: MWS overdrive at ib = iref/4 and at ib = iref

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27

* MWS sized for 0.22 V overdrive at 1.25 uA
IB 0 g 1.25u
XM1 g g 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2

.control
set num_threads=1

* iref/4 then iref
save v(g) @m.xm1.msky130_fd_pr__nfet_01v8[vth]
dc ib 1.25u 5u 3.75u
let vgs = v(g)
let vth_all = @m.xm1.msky130_fd_pr__nfet_01v8[vth]

* each overdrive uses the vth of its own bias point
let vgs_1u25 = vgs[0]
let vgs_5u = vgs[1]
let vth = vth_all[0]
let vth_5u = vth_all[1]
let vov_1u25 = vgs_1u25 - vth
let vov_5u = vgs_5u - vth_5u
let ratio = vov_5u / vov_1u25

echo "vgs_1u25 = $&vgs_1u25"
echo "vgs_5u = $&vgs_5u"
echo "vth = $&vth"
echo "vth_5u = $&vth_5u"
echo "vov_1u25 = $&vov_1u25"
echo "vov_5u = $&vov_5u"
echo "ratio = $&ratio"
.endc
.end
