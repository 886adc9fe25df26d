* ripple: sink currents of bias under 30 mV peak-to-peak of sine on VDD, at 1, 10, 100 and 200 MHz

VDD vdd rip {vdd}
VRIP rip 0 sin(0 15m 1meg)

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
* currents without ripple, kept in variables because each analysis opens a new plot
op
let outside = $rails
if outside
  echo "Error: the operating point left the rails"
end
let idc = i(va1)
set idc1 = $&idc
let idc = i(va2)
set idc2 = $&idc
let idc = i(va3)
set idc3 = $&idc
let idc = i(va4)
set idc4 = $&idc
set worst1 = 0
set worst2 = 0
set worst3 = 0
set worst4 = 0

* Eight periods at each frequency, of which tstart keeps the last four. The sine starts from the
* operating point, and what is left of that start makes the figure up to 2 % larger than after 36
* periods (tt and ss_cold_low).
foreach freq 1e6 10e6 100e6 200e6
  alter @vrip[sin] = [ 0 15m $freq ]
  let period = 1 / $freq
  let tstep = period / 50
  let tstop = 8 * period
  let tstart = 4 * period
  tran $&tstep $&tstop $&tstart
  let outside = $rails
  if outside
    echo "Error: the ripple at $freq Hz left the rails"
  end
  let change1 = 100 * (vecmax(i(va1)) - vecmin(i(va1))) / $idc1
  let change2 = 100 * (vecmax(i(va2)) - vecmin(i(va2))) / $idc2
  let change3 = 100 * (vecmax(i(va3)) - vecmin(i(va3))) / $idc3
  let change4 = 100 * (vecmax(i(va4)) - vecmin(i(va4))) / $idc4
  echo "out1_change_pct_at_$freq = $&change1"
  if change1 > $worst1
    set worst1 = $&change1
  end
  if change2 > $worst2
    set worst2 = $&change2
  end
  if change3 > $worst3
    set worst3 = $&change3
  end
  if change4 > $worst4
    set worst4 = $&change4
  end
end

echo "iout_change_pct = $worst1"
echo "iout_change_pct = $worst2"
echo "iout_change_pct = $worst3"
echo "iout_change_pct = $worst4"
.endc
.end
