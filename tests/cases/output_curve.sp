* output_curve: sink 1 of bias against its output voltage from 0 to 1.8 V, the other outputs at 0.9 V

VDD vdd 0 {vdd}

* out1 holds 0.9 V for 10 us, ramps down to 0 V and then up to 1.8 V at 5 mV/us, and the curve is the
* rising ramp. We ramp in a transient because every dc point of HSPICE mode starts from scratch
* (docs/bias_benches.md, Why the sweeps are transients).
VO1 h1 0 pwl(0 0.9 10u 0.9 190u 0 200u 0 560u 1.8)
VA1 h1 out1 0
VO2 h2 0 0.9
VA2 h2 out2 0
VO3 h3 0 0.9
VA3 h3 out3 0
VO4 h4 0 0.9
VA4 h4 out4 0

XDUT vdd 0 out1 out2 out3 out4 bias

* hints and the guard on s2, as in the current bench
.nodeset v(xdut.nbias)=0.6 v(xdut.pbias)={vdd - 1.1} v(xdut.s2)=0.06
DHIGH xdut.s2 vdd clamp
.model clamp d is=1e-18
.csparam rail_top = {vdd + 0.3}

.control
set top = $&rail_top
set rails = "vecmax(v(xdut.nbias)) > $top or vecmax(v(xdut.pbias)) > $top or vecmax(v(xdut.vcas)) > $top or vecmax(v(xdut.iref)) > $top or vecmax(v(xdut.s2)) > $top or vecmin(v(xdut.nbias)) < -0.3 or vecmin(v(xdut.pbias)) < -0.3 or vecmin(v(xdut.vcas)) < -0.3 or vecmin(v(xdut.iref)) < -0.3 or vecmin(v(xdut.s2)) < -0.3"
tran 2u 560u 0 2u
let outside = $rails
if outside
  echo "Error: the sweep of out1 left the rails"
end

* one line per time point: time, out1 in V, its current in uA
let vout = v(out1)
let iout_ua = 1e6 * i(va1)
set wr_singlescale
set wr_vecnames
wrdata output_curve.txt vout iout_ua
let points = length(time)
echo "curve_points = $&points"
.endc
.end
