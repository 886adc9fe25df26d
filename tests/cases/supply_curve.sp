* supply_curve: sink currents and supply current of bias against VDD from 1.4 to 2.0 V, every output at 0.9 V

* VDD holds {vdd} for 10 us, ramps down to 1.4 V and then up to 2.0 V at 5 mV/us, and the curve is the
* rising ramp. Against the falling ramp at tt, the rising one reads about 17 nA more supply current
* and 0.05 % more sink current at 1.79 V, so each lies about half that above a static sweep.
VDD vdd 0 pwl(0 {vdd} 10u {vdd} {10u + (vdd - 1.4) / 5e3} 1.4 {20u + (vdd - 1.4) / 5e3} 1.4 {140u + (vdd - 1.4) / 5e3} 2.0)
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

* hints and the guard on s2, as in the current bench
.nodeset v(xdut.nbias)=0.6 v(xdut.pbias)={vdd - 1.1} v(xdut.s2)=0.06
DHIGH xdut.s2 sup clamp
.model clamp d is=1e-18
.csparam stop = {140u + (vdd - 1.4) / 5e3}

.control
tran 2u $&stop 0 2u
let top = vecmax(v(vdd)) + 0.3
set top = $&top
set rails = "vecmax(v(xdut.nbias)) > $top or vecmax(v(xdut.pbias)) > $top or vecmax(v(xdut.vcas)) > $top or vecmax(v(xdut.iref)) > $top or vecmax(v(xdut.s2)) > $top or vecmin(v(xdut.nbias)) < -0.3 or vecmin(v(xdut.pbias)) < -0.3 or vecmin(v(xdut.vcas)) < -0.3 or vecmin(v(xdut.iref)) < -0.3 or vecmin(v(xdut.s2)) < -0.3"
let outside = $rails
if outside
  echo "Error: the supply ramp left the rails"
end

* one line per time point: time, VDD in V, supply current and the four sink currents in uA
let supply = v(vdd)
let idd_ua = 1e6 * i(vadd)
let iout1_ua = 1e6 * i(va1)
let iout2_ua = 1e6 * i(va2)
let iout3_ua = 1e6 * i(va3)
let iout4_ua = 1e6 * i(va4)
set wr_singlescale
set wr_vecnames
wrdata supply_curve.txt supply idd_ua iout1_ua iout2_ua iout3_ua iout4_ua
let points = length(time)
echo "curve_points = $&points"
.endc
.end
