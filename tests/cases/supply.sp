* supply: line regulation of the four sinks of bias, VDD stepped from {vdd} to {vdd} - 0.18 V and {vdd} + 0.18 V

* We step VDD in a transient rather than sweep it with dc. Signoff runs ngspice in HSPICE mode, where
* every dc point starts from scratch and can land on a false state of the loop (pbias below ground).
VDD vdd 0 pwl(0 {vdd} 10u {vdd} 11u {vdd - 0.18} 20u {vdd - 0.18} 21u {vdd + 0.18} 32u {vdd + 0.18})

* each output at 0.9 V from its own source, read through a 0 V ammeter
VO1 h1 0 0.9
VA1 h1 out1 0
VO2 h2 0 0.9
VA2 h2 out2 0
VO3 h3 0 0.9
VA3 h3 out3 0
VO4 h4 0 0.9
VA4 h4 out4 0

XDUT vdd 0 out1 out2 out3 out4 bias

* The loop also has an unstable equilibrium at a fraction of its current. These hints start the
* operating point near the running state, and nothing holds it there.
.nodeset v(xdut.nbias)=0.6 v(xdut.pbias)={vdd - 1.1} v(xdut.s2)=0.06

.control
tran 100n 32u

* nominal, low and high supply, each 9 us after its step
meas tran vlow find v(vdd) at=20u
meas tran vhigh find v(vdd) at=30u
meas tran inom1 find i(va1) at=10u
meas tran ilow1 find i(va1) at=20u
meas tran ihigh1 find i(va1) at=30u
meas tran inom2 find i(va2) at=10u
meas tran ilow2 find i(va2) at=20u
meas tran ihigh2 find i(va2) at=30u
meas tran inom3 find i(va3) at=10u
meas tran ilow3 find i(va3) at=20u
meas tran ihigh3 find i(va3) at=30u
meas tran inom4 find i(va4) at=10u
meas tran ilow4 find i(va4) at=20u
meas tran ihigh4 find i(va4) at=30u

let span = vhigh - vlow
let line1 = 100 * abs(ihigh1 - ilow1) / (inom1 * span)
let line2 = 100 * abs(ihigh2 - ilow2) / (inom2 * span)
let line3 = 100 * abs(ihigh3 - ilow3) / (inom3 * span)
let line4 = 100 * abs(ihigh4 - ilow4) / (inom4 * span)
echo "line_pct_per_v = $&line1"
echo "line_pct_per_v = $&line2"
echo "line_pct_per_v = $&line3"
echo "line_pct_per_v = $&line4"
.endc
.end
