* res_value: resistance of rbeta from r0 to r1 at a small drive

* r0 at 1 % of VDD, r1 and B at ground, the current read where it leaves r1
* The drive is kept small because the kit's body and head resistances grow with the voltage
* across them. At 18 mV across four segments those terms stay below 0.01 %.
VDD vdd 0 {vdd}
EDRIVE r0 0 vdd 0 0.01
VR1 r1 0 0
XDUT r0 r1 0 rbeta

.control
op
let r_ohm = v(r0) / i(vr1)
echo "r_ohm = $&r_ohm"
.endc
.end
