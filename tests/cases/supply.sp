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

* The kit's res_xhigh_po model has a second root with s2 (M2's source) at 1e4 to 1e8 V
* (docs/bias_benches.md, The resistor's second root), and an operating point can land on it with
* normal-looking output currents. A diode of the testbench from s2 to the supply shuts it out; with
* IS = 1e-18 A it carries under 1e-13 A at the running state, at 110 C too. (The mismatch bench also clamps s2 from VSS; here that
* second diode let the supply bench's operating point in HSPICE mode end with pbias below VSS.) A run
* whose probed nets still go more than 0.3 V past either rail after an analysis is an error, never a
* figure.
DHIGH xdut.s2 vdd clamp
.model clamp d is=1e-18
.csparam rail_top = {vdd + 0.3}

.control
set top = $&rail_top
set rails = "vecmax(v(xdut.nbias)) > $top or vecmax(v(xdut.pbias)) > $top or vecmax(v(xdut.vcas)) > $top or vecmax(v(xdut.iref)) > $top or vecmax(v(xdut.s2)) > $top or vecmin(v(xdut.nbias)) < -0.3 or vecmin(v(xdut.pbias)) < -0.3 or vecmin(v(xdut.vcas)) < -0.3 or vecmin(v(xdut.iref)) < -0.3 or vecmin(v(xdut.s2)) < -0.3"
tran 100n 32u
let outside = $rails
if outside
  echo "Error: the supply steps left the rails"
end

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
