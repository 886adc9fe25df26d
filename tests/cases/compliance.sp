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

.control
alter @vo1[pwl] = [ 0 0.9 10e-6 0.9 110e-6 0.4 310e-6 1.4 ]
tran 4u 310u
meas tran held1 find i(va1) at=10u
let iout = i(va1)
let swept = time ge 10e-6
let dev = 100 * vecmax(abs(iout - held1) * swept) / held1
echo "dev_pct = $&dev"
alter @vo1[pwl] = [ 0 0.9 310e-6 0.9 ]

alter @vo2[pwl] = [ 0 0.9 10e-6 0.9 110e-6 0.4 310e-6 1.4 ]
tran 4u 310u
meas tran held2 find i(va2) at=10u
let iout = i(va2)
let swept = time ge 10e-6
let dev = 100 * vecmax(abs(iout - held2) * swept) / held2
echo "dev_pct = $&dev"
alter @vo2[pwl] = [ 0 0.9 310e-6 0.9 ]

alter @vo3[pwl] = [ 0 0.9 10e-6 0.9 110e-6 0.4 310e-6 1.4 ]
tran 4u 310u
meas tran held3 find i(va3) at=10u
let iout = i(va3)
let swept = time ge 10e-6
let dev = 100 * vecmax(abs(iout - held3) * swept) / held3
echo "dev_pct = $&dev"
alter @vo3[pwl] = [ 0 0.9 310e-6 0.9 ]

alter @vo4[pwl] = [ 0 0.9 10e-6 0.9 110e-6 0.4 310e-6 1.4 ]
tran 4u 310u
meas tran held4 find i(va4) at=10u
let iout = i(va4)
let swept = time ge 10e-6
let dev = 100 * vecmax(abs(iout - held4) * swept) / held4
echo "dev_pct = $&dev"
.endc
.end
