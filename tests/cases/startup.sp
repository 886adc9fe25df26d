* startup: bias started by a supply ramp from 0 V, and released from its zero-current state

.param zero=0

* The op takes the dc value, a transient the ramp from 0 V to {vdd} in 10 us (flat {vdd} once zero=1).
VDD vdd 0 dc {vdd} pwl(0 {zero * vdd} 10u {vdd})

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

* Once zero=1, switches hold nbias at 0 V and pbias at VDD through the operating point and open at
* 1 us. We hold the labelled nets with switches rather than .ic, because on the extracted block .ic
* with uic would miss the other pieces of a net.
VHOLD hold 0 pwl(0 {zero} 1u {zero} 1.01u 0)
SN xdut.nbias 0 hold 0 swhold
SP xdut.pbias vdd hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e15

* The loop also has an unstable equilibrium at a fraction of its current, which the operating point
* found at ff_hot_low. These hints start the solver near the running state, and nothing holds it there.
.nodeset v(xdut.nbias)=0.6 v(xdut.pbias)={vdd - 1.1}

.control
* normal operating point at full VDD, kept in variables because each analysis opens a new plot
op
let ifinal = i(va1)
set ifinal1 = $&ifinal
let ifinal = i(va2)
set ifinal2 = $&ifinal
let ifinal = i(va3)
set ifinal3 = $&ifinal
let ifinal = i(va4)
set ifinal4 = $&ifinal

* A block without the nets nbias or pbias would leave the switches on loose nodes, at 0 V and at
* VDD, and the release would prove nothing.
let vnbias = v(xdut.nbias)
let vpbias = v(vdd) - v(xdut.pbias)
if vnbias < 0.2 or vpbias < 0.2
  echo "Error: nbias or pbias is not a net of the block, so the zero-state holds cannot reach it"
end

* supply ramp from every node at 0 V, read at the last point (20 us)
tran 50n 20u uic
let last = length(time) - 1
let err1 = 100 * abs(i(va1)[last] - $ifinal1) / $ifinal1
let err2 = 100 * abs(i(va2)[last] - $ifinal2) / $ifinal2
let err3 = 100 * abs(i(va3)[last] - $ifinal3) / $ifinal3
let err4 = 100 * abs(i(va4)[last] - $ifinal4) / $ifinal4
echo "err_20us_pct = $&err1"
echo "err_20us_pct = $&err2"
echo "err_20us_pct = $&err3"
echo "err_20us_pct = $&err4"

* release from the zero-current state at 1 us, read at the last point (21 us)
alterparam zero=1
reset
tran 50n 21u
let held = abs(i(va1)[0]) + abs(i(va2)[0]) + abs(i(va3)[0]) + abs(i(va4)[0])
let normal = $ifinal1 + $ifinal2 + $ifinal3 + $ifinal4
if held > 0.01 * normal
  echo "Error: the sinks carry current while nbias and pbias are held, so the block is not in its zero-current state"
end
let last = length(time) - 1
let zero1 = 100 * i(va1)[last] / $ifinal1
let zero2 = 100 * i(va2)[last] / $ifinal2
let zero3 = 100 * i(va3)[last] / $ifinal3
let zero4 = 100 * i(va4)[last] / $ifinal4
echo "zero_state_pct = $&zero1"
echo "zero_state_pct = $&zero2"
echo "zero_state_pct = $&zero3"
echo "zero_state_pct = $&zero4"
.endc
.end
