* startup: bias anchored by a forced start and forced down from it, started by a supply ramp, and released from zero

* mode 0 is the supply ramp, 1 the forced start followed by the forced-down ramp, 2 the release from zero
.param mode=1 anchor={mode == 1} zero={mode == 2} solve={mode != 0}

VDD vdd 0 dc {vdd} pwl(0 {(mode != 0) * vdd} 10u {vdd})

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

* The labelled nets are held with switches rather than .ic, because on the extracted block .ic with uic
* would miss the other pieces of a net. The holds of the forced start and of the zero state let go at 2 us.
VANCHOR hanchor 0 pwl(0 {anchor} 2u {anchor} 2.01u 0)
VZERO hzero 0 pwl(0 {zero} 2u {zero} 2.01u 0)
SL xdut.pbias 0 hanchor 0 swhold
SN xdut.nbias 0 hzero 0 swhold
SP xdut.pbias vdd hzero 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e15

* M2's source is held at VSS through the operating point of the forced start and of the release from
* zero, and let go at 0.5 us. In both the loop carries no current through R, so the hold carries none
* in the running solution, while an operating point on the res_xhigh_po model's second root (s2 at
* 1e4 to 1e8 V) would need about an ampere through it.
VSOLVE hsolve 0 pwl(0 {solve} 0.5u {solve} 0.51u 0)
SS xdut.s2 0 hsolve 0 swhold

* Forced-down ramp in the same transient as the forced start, so that no operating point is solved
* for it. pbias is sampled at 30 us, held until 40 us and then ramped to VDD by 340 us (about 4 mV/us).
EBUF pbuffer 0 xdut.pbias 0 1
RTRACK pbuffer ptrack 1meg
ST ptrack psample htrack 0 swhold
CSAMPLE psample 0 1p
VTRACK htrack 0 pwl(0 1 30u 1 30.01u 0)
BFORCE pforce 0 v = v(psample) + (v(vdd) - v(psample)) * max(0, min(1, (time - 40u) / 300u))
VFORCE hforce 0 pwl(0 0 30u 0 30.01u {anchor})
SF xdut.pbias pforce hforce 0 swhold

* The start-up's sense node and M2's source. A block without one of them leaves its load on a loose
* node at 0 V, so the ramp never sees the start-up turn on (the margin reads 0) or the rail check
* has one net less to look at.
RSENSE xdut.x 0 1e15
RSOURCE xdut.s2 0 1e15

* Gear integration: the trapezoidal rule rings on the stiff nodes of the block at the large steps of
* the ramp and puts a sawtooth of about 1e-5 on the output currents
.option method=gear

.control
* The kit's res_xhigh_po model turns negative past about 100 V across the body, and an operating
* point or a time step can land on that root (s2 far outside the rails, nbias above VDD). A transient
* whose probed nets leave the rails is therefore repeated once with a finer step and its operating
* point solved by gmin stepping alone, and a second miss is an error. The bound is 0.3 V past either
* rail, because x and the cascode nodes kick a little below VSS on a real ramp, and x is left out.

* forced start: pbias held at VSS, then released, so the loop settles from above to I_final at 30 us;
* then pbias is forced from there towards VDD until the start-up turns on again
tran 1u 340u
let top = v(vdd)[0] + 0.3
set top = $&top
set rails = "vecmax(v(xdut.nbias)) > $top or vecmax(v(xdut.pbias)) > $top or vecmax(v(xdut.vcas)) > $top or vecmax(v(xdut.iref)) > $top or vecmax(v(xdut.s2)) > $top or vecmin(v(xdut.nbias)) < -0.3 or vecmin(v(xdut.pbias)) < -0.3 or vecmin(v(xdut.vcas)) < -0.3 or vecmin(v(xdut.iref)) < -0.3 or vecmin(v(xdut.s2)) < -0.3"
let outside = $rails
if outside
  echo "note: the forced start left the rails and is repeated with a 50 ns step"
  option noopiter
  tran 1u 340u 0 50n
  let outside = $rails
  if outside
    echo "Error: the forced start left the rails twice"
  end
end
meas tran ifinal1 find i(va1) at=30u
meas tran ifinal2 find i(va2) at=30u
meas tran ifinal3 find i(va3) at=30u
meas tran ifinal4 find i(va4) at=30u
meas tran earlier find i(va1) at=25u
meas tran nsettled find v(xdut.nbias) at=30u
meas tran xsettled find v(xdut.x) at=30u
let anchor_ua = 1e6 * ifinal1
echo "anchor_ua = $&anchor_ua"
let anchor_ua = 1e6 * ifinal2
echo "anchor_ua = $&anchor_ua"
let anchor_ua = 1e6 * ifinal3
echo "anchor_ua = $&anchor_ua"
let anchor_ua = 1e6 * ifinal4
echo "anchor_ua = $&anchor_ua"
set ifinal1 = $&ifinal1
set ifinal2 = $&ifinal2
set ifinal3 = $&ifinal3
set ifinal4 = $&ifinal4
let drift = abs(ifinal1 - earlier) / abs(ifinal1)
if drift > 1e-3
  echo "Error: the forced start has not settled by 30 us (out1 moved by more than 0.1 % in its last 5 us)"
end

* A block without the net nbias leaves SN on a loose node at 0 V, and the release from zero would
* then hold pbias alone.
if nsettled < 0.2
  echo "Error: nbias is below 0.2 V after the forced start, so it is not a net of the block and the zero-state hold cannot reach it"
end

* release margin: the summed output current where x first rises through VDD/2 during the ramp
let normal = ifinal1 + ifinal2 + ifinal3 + ifinal4
set normal = $&normal
let isum = i(va1) + i(va2) + i(va3) + i(va4)
let ratio = 100 * isum / $normal
let half = 0.5 * v(vdd)[0]
if xsettled > half
  echo "Error: the start-up is on at I_final (x above VDD/2 before the current is forced down)"
end
let margin = 0
let late = time gt 30e-6
if vecmax(v(xdut.x) * late) > half
  meas tran margin find ratio when v(xdut.x)=half rise=1 from=30u
end
echo "release_margin_pct = $&margin"

* supply ramp from every node at 0 V, read at 20 us
alterparam mode=0
reset
tran 200n 20u uic
let outside = $rails
if outside
  echo "note: the supply ramp left the rails and is repeated with a 5 ns step"
  option noopiter
  tran 50n 20u 0 5n uic
  let outside = $rails
  if outside
    echo "Error: the supply ramp left the rails twice"
  end
end
let last = length(time) - 1
let err1 = 100 * abs(i(va1)[last] - $ifinal1) / $ifinal1
let err2 = 100 * abs(i(va2)[last] - $ifinal2) / $ifinal2
let err3 = 100 * abs(i(va3)[last] - $ifinal3) / $ifinal3
let err4 = 100 * abs(i(va4)[last] - $ifinal4) / $ifinal4
echo "err_20us_pct = $&err1"
echo "err_20us_pct = $&err2"
echo "err_20us_pct = $&err3"
echo "err_20us_pct = $&err4"

* release from the zero-current state at 2 us, read 20 us later
alterparam mode=2
reset
tran 200n 22u
let outside = $rails
if outside
  echo "note: the release from zero left the rails and is repeated with a 5 ns step"
  option noopiter
  tran 50n 22u 0 5n
  let outside = $rails
  if outside
    echo "Error: the release from zero left the rails twice"
  end
end
let held = abs(i(va1)[0]) + abs(i(va2)[0]) + abs(i(va3)[0]) + abs(i(va4)[0])
if held > 0.01 * $normal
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
