* mirror_hand: simple mirror mir_simple_n, simulated ratio against the hand value from lambda

VDD vdd 0 {vdd}
IREF vdd ref 5u
VAREF ref iref 0

* outputs at 0.9 V through 0 V ammeters
VOUT hold 0 0.9
VA1 hold out1 0
VA2 hold out2 0
VA3 hold out3 0
VA4 hold out4 0

XDUT iref out1 out2 out3 out4 0 0 mir_simple_n

* replica finger, gate following the diode of M1 so that the sweep runs at the simulated Vgs
EGR rg 0 iref 0 1
VDR rd 0 0.9
XR rd rg 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

.control
op
let vgs_op = v(iref)

* The DUT is solved again at every point of the sweep and does not depend on the replica, so we
* read both from the dc plot. The op vectors sit in the previous plot and are out of reach by name.
let step = (0.9 - vgs_op) / 100
dc vdr $&vgs_op 0.9 $&step

* simulated error of out1, signed
* node voltages and let vectors share one name space, so the currents must not be called iref
let vgs = v(iref)
let iref_a = i(varef)
let iout1_a = i(va1)
let sim_err = 100 * (iout1_a[0] / iref_a[0] - 1)

* lambda of one finger: the slope of the sweep at the middle of the span over the current there
let id = -i(vdr)
let vd = v(rd)
let mid = floor(length(id) / 2)
let slope = (id[mid + 1] - id[mid - 1]) / (vd[mid + 1] - vd[mid - 1])
let lambda = slope / id[mid]
let hand_err = 100 * lambda * (0.9 - vgs[0])
let ratio = sim_err / hand_err
let vgs_v = vgs[0]

echo "vgs_v = $&vgs_v"
echo "lambda_per_v = $&lambda"
echo "sim_err_pct = $&sim_err"
echo "hand_err_pct = $&hand_err"
echo "sim_over_hand = $&ratio"
.endc
.end
