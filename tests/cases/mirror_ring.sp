* mirror_ring: the mirror bench on mir_ws_ring (written from mirror.sp by make tests/cases/mirror_ring.sp)

* reference and cascode bias from the supply, ib = iref/4 as the cell is sized for
VDD vdd 0 {vdd}
IREF vdd ref 5u
VAREF ref iref 0
IB vdd ib 1.25u

* outputs at 0.9 V through 0 V ammeters
VOUT hold 0 0.9
VA1 hold out1 0
VA2 hold out2 0
VA3 hold out3 0
VA4 hold out4 0

XDUT iref ib out1 out2 out3 out4 0 0 mir_ws_ring

* replica finger for vdsat, gate at v(iref) and drain at the reference rail d1
EGR rg 0 iref 0 1
EDR rd 0 xdut.d1 0 1
XR rd rg 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

.control
op

* output currents against the reference, 1:1
let ratio = 1
let iref_ua = 1e6 * i(varef)
let iout1_ua = 1e6 * i(va1)
let iout2_ua = 1e6 * i(va2)
let iout3_ua = 1e6 * i(va3)
let iout4_ua = 1e6 * i(va4)
let err1 = 100 * abs(iout1_ua / (ratio * iref_ua) - 1)
let err2 = 100 * abs(iout2_ua / (ratio * iref_ua) - 1)
let err3 = 100 * abs(iout3_ua / (ratio * iref_ua) - 1)
let err4 = 100 * abs(iout4_ua / (ratio * iref_ua) - 1)
echo "iref_ua = $&iref_ua"
echo "iout1_ua = $&iout1_ua"
echo "iout2_ua = $&iout2_ua"
echo "iout3_ua = $&iout3_ua"
echo "iout4_ua = $&iout4_ua"
echo "ratio_err_pct = $&err1"
echo "ratio_err_pct = $&err2"
echo "ratio_err_pct = $&err3"
echo "ratio_err_pct = $&err4"

* rail headroom
* XR is the deck's own instance, so its name is not renumbered; the kit model is a subcircuit,
* so the BSIM device sits one level down as m.xr.msky130_fd_pr__nfet_01v8.
let vdsat = @m.xr.msky130_fd_pr__nfet_01v8[vdsat]
let vds_m1 = v(xdut.d1)
let vds_m2_1 = v(xdut.d2_1)
let vds_m2_2 = v(xdut.d2_2)
let vds_m2_3 = v(xdut.d2_3)
let vds_m2_4 = v(xdut.d2_4)
let vds_min = vds_m1
if vds_m2_1 < vds_min
  let vds_min = vds_m2_1
end
if vds_m2_2 < vds_min
  let vds_min = vds_m2_2
end
if vds_m2_3 < vds_min
  let vds_min = vds_m2_3
end
if vds_m2_4 < vds_min
  let vds_min = vds_m2_4
end
let headroom = vds_min / vdsat
echo "rail_vds_m1_v = $&vds_m1"
echo "rail_vds_m2_1_v = $&vds_m2_1"
echo "rail_vds_m2_2_v = $&vds_m2_2"
echo "rail_vds_m2_3_v = $&vds_m2_3"
echo "rail_vds_m2_4_v = $&vds_m2_4"
echo "rail_vdsat_v = $&vdsat"
echo "rail_vds_over_vdsat = $&headroom"
.endc
.end
