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

.control
op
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
