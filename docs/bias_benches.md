# Bias testbenches

The bias block is signed off through five testbenches in tests/cases. Each one instantiates the block as
`XDUT vdd 0 out1 out2 out3 out4 bias`, with VSS on ground and the supply from {vdd}, and holds every
output at 0.9 V with its own voltage source through a 0 V ammeter. Signoff supplies the models, the
corner, `.param vdd` and the cell, so a deck contains only sources, switches and its control block. The
figures are printed as `name = number` lines, one line per output where a row judges each sink.

| bench | deck | rows | prints |
|---|---|---|---|
| current | tests/cases/current.sp | supply_current, corner_spread, sink_current_tt | idd_ua, then iout_ua for out1 to out4 |
| supply | tests/cases/supply.sp | line_regulation | line_pct_per_v for out1 to out4 |
| compliance | tests/cases/compliance.sp | compliance | dev_pct for out1 to out4 |
| startup | tests/cases/startup.sp | startup, no_zero_state | err_20us_pct, then zero_state_pct, for out1 to out4 |
| ripple | tests/cases/ripple.sp | ripple | out1_change_pct_at_F for each frequency, then iout_change_pct for out1 to out4 |

The rows line_regulation and compliance carry `at = {vdd = 1.8}`, so those two benches run at 1.8 V
with each corner's process and temperature.

## Supply current and sink currents

The current bench solves one operating point. idd_ua is the current through an ammeter between the
supply source and the VDD pin, and iout_ua is the current into each output, both in uA. The sink
currents return through VSS, so idd_ua holds only the block's own branches: the two core branches, M5
into iref, M6 into ib, the feed of the PMOS mirror's MWS and the start-up pull-up. With the design
currents of tests/cases/bias_sizing.toml that is 2 x 2.5 + 5 + 1.25 + 0.365 + 0.083 = 11.70 uA.

## Line regulation

The supply bench steps VDD in one transient, from {vdd} to {vdd} - 0.18 V at 10 us and to
{vdd} + 0.18 V at 20 us, and reads the sink currents at 10, 20 and 30 us, each 9 us after its step.
For each output

    line_pct_per_v = 100 |I(vdd + 0.18 V) - I(vdd - 0.18 V)| / (I(vdd) x 0.36 V)

where the 0.36 V is read back from the supply at the two samples.

## Compliance

The compliance bench runs four transients, one per output. The output under test ramps from 0.9 V
down to 0.4 V in 100 us and then up to 1.4 V in 200 us, while the other three stay at 0.9 V. The first
point of each run is the operating point with every output at 0.9 V, and over the whole run

    dev_pct = 100 max |I(V) - I(0.9 V)| / I(0.9 V)

At 5 mV/us the charging current of the output node stays below 0.1 nA, which is 0.002 % of 5 uA.

## Why the sweeps are transients

Signoff runs ngspice with `ngbehavior=hsa`. In HSPICE mode a dc sweep solves every point from scratch
with gmin stepping instead of starting from the previous point, and on this block that can end on a
false state of the loop. In `signoff sim signoff/bias.toml supply --schematic` with an earlier
supply.sp that swept VDD with `dc` (2026-12-25, on a copy of the configuration with the bench added),
ss_hot_low solved its 1.8 V point with pbias at -0.85 V and 134 uA in each sink, and three other
corners stopped on an overflow in the model of the resistor. A dc sweep of an output in the same kind
of run hit the one-minute limit at 6 of the 14 corners. In a transient
every point starts from the last one, so the supply and compliance benches move their sources in
time. The test below runs both benches in HSPICE mode as well.

## Start-up

The start-up bench solves the operating point at full VDD first, which gives I_final for each output,
and then runs two transients.

The first starts with every node at 0 V (uic) and ramps VDD from 0 to {vdd} in 10 us. At 20 us

    err_20us_pct = 100 |I(20 us) - I_final| / I_final

The second (after `alterparam zero=1` and `reset`) keeps VDD at {vdd} and starts from the
zero-current state. Two switches (1 ohm closed, 1e15 ohm open) tie nbias to ground and pbias to VDD
through the operating point and open at 1 us. At 21 us, 20 us after the release,

    zero_state_pct = 100 I(21 us) / I_final

We hold the labelled nets with switches rather than `.ic`, because on the extracted block `.ic` with
`uic` would reach only one piece of a net. The switches find the nets by name (xdut.nbias and
xdut.pbias), and a missing net would leave them on loose nodes at 0 V and at VDD. The deck therefore
prints an `Error:` line, which voids the run, when nbias is below 0.2 V or pbias is less than 0.2 V
below VDD at the operating point, or when the four sinks carry more than 1 % of their normal current
while held.

The start-up branch is what starts the block. In the test run below, the copy of the netlist without
Xmsu1 to Xmsu4 gave zero_state_pct = 0.00045 % and err_20us_pct = 99.9997 % on every output, so the
block stayed off after the ramp and stayed in the zero-current state after the release. With the
branch in place the same runs gave 100.001 % and 0.00006 %. Note that the operating point without the
start-up devices still came out at the normal 5 uA, so I_final is the same in both runs.

## Ripple

The ripple bench puts a sine of 15 mV amplitude (30 mV peak to peak) in series with the supply
source. At 1, 10, 100 and 200 MHz it runs eight periods from the operating point, with a step of a
fiftieth of a period, and keeps the last four. For each output and frequency

    change = 100 (max I - min I) / I_op

where I_op is the current of the operating point without ripple. iout_change_pct is the worst of the
four frequencies, and the change of out1 at each frequency is printed as well (out1_change_pct_at_1e6
and so on).

## Figures at tt

From `python3 tests/bias_bench.py`, run on 2026-12-25 on the schematic that tonmir writes from
tests/cases/bias_sizing.toml, at tt, 27 C and VDD 1.8 V. The four outputs gave the same figures to the
digits shown.

| figure | tt |
|---|---|
| idd_ua | 11.648 uA |
| iout_ua | 5.0009 uA |
| line_pct_per_v | 1.1232 %/V |
| dev_pct | 0.0685 % |
| err_20us_pct | 0.00006 % |
| zero_state_pct | 100.001 % |
| out1 change at 1, 10, 100, 200 MHz | 0.312, 0.309, 0.148, 0.212 % |
| iout_change_pct | 0.312 % (at 1 MHz) |

## Checks of the testbenches

`python3 tests/bias_bench.py` writes the netlist with target/release/tonmir and runs each deck with
the header `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, `.temp 27` and
`.param vdd=1.8`, in a folder of its own under build/tests/bias_bench/ with one ngspice thread. Its
run of 2026-12-25 took 128 s on one core and passed every check below.

| check | expected | result |
|---|---|---|
| iout_ua | 4.5 to 5.5 uA, the window of sink_current_tt | 5.0009 uA |
| idd_ua | within 5 % of the design currents' 11.70 uA | 11.648 uA |
| iout_ua and idd_ua against our own op run at 1.8 V | within 0.01 % | equal |
| line_pct_per_v | 0.1 to 3 %/V | 1.1232 %/V |
| line_pct_per_v against our own op runs at 1.62, 1.8 and 1.98 V | within 1 % | 1.1232 %/V from the op runs |
| dev_pct | above 0 and below 0.5 % | 0.0685 % |
| dev_pct with the cascode gates of sink 1 on out1 instead of vcas | over 10 % on out1, the others unchanged | 99.1 % on out1, 0.0685 % on the others |
| supply and compliance with `ngbehavior=hsa` | within 1 % of the default mode | equal |
| err_20us_pct, zero_state_pct | below 1 %, 99 to 101 % | 0.00006 %, 100.001 % |
| startup without Xmsu1 to Xmsu4 | zero_state_pct below 1 %, err_20us_pct above 90 % | 0.00045 %, 99.9997 % |
| startup with nbias renamed | the run fails | fails on its own error line |
| iout_change_pct | 0.01 to 3 %, and the worst of the four frequencies | 0.312 % |
| out1 at 1 MHz against our own run, read in Python | within 2 % | 0.312 % from the Python reading |
| every bench with bias missing, and with a bias of three ports | the run fails | fails |

The op runs of these second checks use reltol = 1e-6, because the line figure rests on a change of 0.4 %
and the default tolerances leave about 0.002 % of noise in each current.
