* current: supply current of bias and its four sink currents, every output held at 0.9 V

VDD vdd 0 {vdd}
VADD vdd sup 0

* each output at 0.9 V from its own source, read through a 0 V ammeter
VO1 h1 0 0.9
VA1 h1 out1 0
VO2 h2 0 0.9
VA2 h2 out2 0
VO3 h3 0 0.9
VA3 h3 out3 0
VO4 h4 0 0.9
VA4 h4 out4 0

XDUT sup 0 out1 out2 out3 out4 bias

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
DHIGH xdut.s2 sup clamp
.model clamp d is=1e-18
.csparam rail_top = {vdd + 0.3}

.control
set top = $&rail_top
set rails = "vecmax(v(xdut.nbias)) > $top or vecmax(v(xdut.pbias)) > $top or vecmax(v(xdut.vcas)) > $top or vecmax(v(xdut.iref)) > $top or vecmax(v(xdut.s2)) > $top or vecmin(v(xdut.nbias)) < -0.3 or vecmin(v(xdut.pbias)) < -0.3 or vecmin(v(xdut.vcas)) < -0.3 or vecmin(v(xdut.iref)) < -0.3 or vecmin(v(xdut.s2)) < -0.3"
op
let outside = $rails
if outside
  echo "Error: the operating point left the rails"
end
let idd = 1e6 * i(vadd)
let iout1 = 1e6 * i(va1)
let iout2 = 1e6 * i(va2)
let iout3 = 1e6 * i(va3)
let iout4 = 1e6 * i(va4)
echo "idd_ua = $&idd"
echo "iout_ua = $&iout1"
echo "iout_ua = $&iout2"
echo "iout_ua = $&iout3"
echo "iout_ua = $&iout4"
.endc
.end
