* compliance: deviation of each sink current of bias while its output is swept from 0.4 V to 1.4 V

VDD vdd 0 {vdd}

* each output at 0.9 V from its own source, read through a 0 V ammeter
VO1 h1 0 pwl(0 0.9 310u 0.9)
VA1 h1 out1 0
VO2 h2 0 pwl(0 0.9 310u 0.9)
VA2 h2 out2 0
VO3 h3 0 pwl(0 0.9 310u 0.9)
VA3 h3 out3 0
VO4 h4 0 pwl(0 0.9 310u 0.9)
VA4 h4 out4 0

XDUT vdd 0 out1 out2 out3 out4 bias

* One output at a time holds 0.9 V for 10 us, ramps down to 0.4 V and up to 1.4 V, the others stay
* at 0.9 V. We ramp in a transient rather than sweep with dc, because signoff runs ngspice in HSPICE
* mode, where every dc point starts from scratch and can land on a false state of the loop. The
* current at 10 us is the 0.9 V reference: the first microsecond after the operating point carries a
* kick of up to 0.15 % (ss_hot_low) that is no part of the output's curve. At 5 mV/us the charging
* current of the output node stays below 0.1 nA (0.002 % of 5 uA).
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
alter @vo1[pwl] = [ 0 0.9 10e-6 0.9 110e-6 0.4 310e-6 1.4 ]
tran 4u 310u
let outside = $rails
if outside
  echo "Error: the sweep of out1 left the rails"
end
meas tran held1 find i(va1) at=10u
let iout = i(va1)
let swept = time ge 10e-6
let dev = 100 * vecmax(abs(iout - held1) * swept) / held1
echo "dev_pct = $&dev"
alter @vo1[pwl] = [ 0 0.9 310e-6 0.9 ]

alter @vo2[pwl] = [ 0 0.9 10e-6 0.9 110e-6 0.4 310e-6 1.4 ]
tran 4u 310u
let outside = $rails
if outside
  echo "Error: the sweep of out2 left the rails"
end
meas tran held2 find i(va2) at=10u
let iout = i(va2)
let swept = time ge 10e-6
let dev = 100 * vecmax(abs(iout - held2) * swept) / held2
echo "dev_pct = $&dev"
alter @vo2[pwl] = [ 0 0.9 310e-6 0.9 ]

alter @vo3[pwl] = [ 0 0.9 10e-6 0.9 110e-6 0.4 310e-6 1.4 ]
tran 4u 310u
let outside = $rails
if outside
  echo "Error: the sweep of out3 left the rails"
end
meas tran held3 find i(va3) at=10u
let iout = i(va3)
let swept = time ge 10e-6
let dev = 100 * vecmax(abs(iout - held3) * swept) / held3
echo "dev_pct = $&dev"
alter @vo3[pwl] = [ 0 0.9 310e-6 0.9 ]

alter @vo4[pwl] = [ 0 0.9 10e-6 0.9 110e-6 0.4 310e-6 1.4 ]
tran 4u 310u
let outside = $rails
if outside
  echo "Error: the sweep of out4 left the rails"
end
meas tran held4 find i(va4) at=10u
let iout = i(va4)
let swept = time ge 10e-6
let dev = 100 * vecmax(abs(iout - held4) * swept) / held4
echo "dev_pct = $&dev"
.endc
.end
