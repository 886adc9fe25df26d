* startup_curve: sink currents of bias while VDD ramps from 0 to {vdd} in 10 us, every node at 0 V, up to 40 us

* the supply ramp of the start-up bench (mode 0 of startup.sp), run on for another 20 us
VDD vdd 0 pwl(0 0 10u {vdd})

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

* loads that keep the sense node and M2's source defined, as in the start-up bench
RSENSE xdut.x 0 1e15
RSOURCE xdut.s2 0 1e15

* Gear integration, because the trapezoidal rule rings on the block's stiff nodes at large steps
.option method=gear

.control
tran 200n 40u uic
let top = vecmax(v(vdd)) + 0.3
set top = $&top
set rails = "vecmax(v(xdut.nbias)) > $top or vecmax(v(xdut.pbias)) > $top or vecmax(v(xdut.vcas)) > $top or vecmax(v(xdut.iref)) > $top or vecmax(v(xdut.s2)) > $top or vecmin(v(xdut.nbias)) < -0.3 or vecmin(v(xdut.pbias)) < -0.3 or vecmin(v(xdut.vcas)) < -0.3 or vecmin(v(xdut.iref)) < -0.3 or vecmin(v(xdut.s2)) < -0.3"
let outside = $rails
if outside
  echo "Error: the supply ramp left the rails"
end

* one line per time point: time, VDD in V, the four sink currents in uA
let supply = v(vdd)
let iout1_ua = 1e6 * i(va1)
let iout2_ua = 1e6 * i(va2)
let iout3_ua = 1e6 * i(va3)
let iout4_ua = 1e6 * i(va4)
set wr_singlescale
set wr_vecnames
wrdata startup_curve.txt supply iout1_ua iout2_ua iout3_ua iout4_ua
let points = length(time)
echo "curve_points = $&points"
.endc
.end
