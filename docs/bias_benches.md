# Bias testbenches

The bias block is signed off through five testbenches in tests/cases. Each one instantiates the block as
`XDUT vdd 0 out1 out2 out3 out4 bias`, with VSS on ground and the supply from {vdd}, and holds every
output at 0.9 V with its own voltage source through a 0 V ammeter. Signoff supplies the models, the
corner, `.param vdd` and the cell, so a deck contains only its stimulus and its control block. The
figures are printed as `name = number` lines, one line per output where a row judges each sink.

| bench | deck | rows | prints |
|---|---|---|---|
| current | tests/cases/current.sp | supply_current, corner_spread, sink_current_tt | idd_ua, then iout_ua for out1 to out4 |
| supply | tests/cases/supply.sp | line_regulation | line_pct_per_v for out1 to out4 |
| compliance | tests/cases/compliance.sp | compliance | dev_pct for out1 to out4 |
| startup | tests/cases/startup.sp | startup, no_zero_state, startup_mismatch, no_zero_state_mismatch, release_margin | anchor_ua, err_20us_pct and zero_state_pct for out1 to out4, then one release_margin_pct |
| ripple | tests/cases/ripple.sp | ripple | out1_change_pct_at_F for each frequency, then iout_change_pct for out1 to out4 |

The rows line_regulation and compliance carry `at = {vdd = 1.8}`, so those two benches run at 1.8 V
with each corner's process and temperature.

## Supply current and sink currents

The current, supply, compliance and ripple benches start their operating point from hints near the
running state: nbias at 0.6 V, pbias at VDD - 1.1 V and s2 at 0.06 V. The hint on s2 keeps Newton away
from the resistor model's second root (section The resistor's second root). Without it, the current
and ripple benches landed there on the test sizing once the rows of the block's layout were folded,
which reorders the netlist.

The hints do not shut the resistor's second root out. On Magic's extraction of the block with sink 1
halved (the fault sink1_halved), the compliance bench's operating point at ss_cold_low_rlow landed
there, with s2 at 1.53e8 V and the sinks at 0.29 and 0.58 uA, and the bench printed 0.270 % as that
corner's compliance; the fault's pending row carried that figure. On the merged netlist that
signoff/bias.toml simulates, the block with sink 1's cascode gate on out1 (the fault
sink1_cascode_gate) landed there at ff_cold_low_rhigh, with s2 at 1.13e8 V. So each of the four benches
now has two guards:

- A diode of the testbench from s2 to the supply (IS = 1e-18 A) shuts that root out: s2 cannot rise
  more than about 0.9 V above VDD without the diode carrying a milliampere. It carries under 1e-13 A
  at the running state, at 110 C too. The mismatch bench also has a diode from VSS to s2; with that
  one as well, the supply bench's operating point at fs_cold_low in signoff's HSPICE mode ended with
  pbias at -0.69 V and 155 uA a sink, so these decks have the upper diode alone.
- After every analysis the deck checks nbias, pbias, vcas, iref and s2, as the start-up bench does, and
  a run whose probed nets go more than 0.3 V past either rail prints an `Error:` line, which voids it,
  instead of its figures.

With them, both runs above give the running state: 0.0575 % at ss_cold_low_rlow for the halved sink
(the merged netlist gives the same), and 99.84 % on out1 at ff_cold_low_rhigh for the cascode gate
(`signoff sim ... compliance --corner ...` in copies of the project with each fault's patch,
2026-12-26). With the check alone, and no diode, the first run ended as `Error: the sweep of out1 left
the rails` and the second made the fault entry sink1_cascode_gate miss, because its row then had a
run without a value. The guards' effect on the clean block at the 14 corners is in the table under
Checks of the testbenches.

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

The compliance bench runs four transients, one per output. The output under test holds 0.9 V for
10 us, ramps down to 0.4 V by 110 us and then up to 1.4 V by 310 us, while the other three stay at
0.9 V. Its current at 10 us is the reference, and over the rest of the run

    dev_pct = 100 max |I(V) - I(0.9 V)| / I(0.9 V)

At 5 mV/us the charging current of the output node stays below 0.1 nA, which is 0.002 % of 5 uA.

The reference used to be the first point, the operating point itself. In the first microsecond after
it the sinks move by up to 0.15 % (ss_hot_low) before they settle, and the earlier bench took that kick
as its figure at ss_hot_low (0.155 %). The 10 us hold keeps it out. Each run is `tran 4u 310u`, where
the earlier bench let ngspice take its default step.

We compared the bench with the earlier one and with a copy of itself at `tran 1u 310u`, in `signoff
sim` at the 14 corners (2026-12-26, with the same netlist). The tolerance is 5 % of the figure.

| corner | earlier bench | this bench |
|---|---|---|
| ff_cold_low_rhigh (worst) | 0.1656 % | 0.1656 % |
| ss_hot_low | 0.1546 % (the kick) | 0.0733 % |
| fs_cold_low | 0.1128 % | 0.1057 % |

At the other 11 corners the two benches agree within 0.6 %, and the copy at 1 us agrees with the bench
within 2.6 % at every corner (0.0750 % at ss_hot_low). Compliance has no Monte Carlo row, so no sample
was compared. A run takes about 3.8 s on one core, against 5.1 s before.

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

The start-up bench runs three transients from one deck. `.param mode` picks the run, and the control
block moves from one to the next with `alterparam` and `reset`. Switches of 1 ohm closed and 1e15 ohm
open hold the labelled nets by name (xdut.pbias and xdut.nbias), and the holds of modes 1 and 2 let go
at 2 us. Every transient uses Gear integration (below).

| mode | run | hold | figures | read at |
|---|---|---|---|---|
| 1 | forced start, full VDD, then the forced-down ramp, 340 us in all | pbias at VSS until 2 us; pbias on a ramp from 30 us | anchor_ua per output, then release_margin_pct once | 30 us, and where x first rises through VDD/2 |
| 0 | VDD ramped from 0 to {vdd} in 10 us, every node at 0 V (uic) | none | err_20us_pct, per output | 20 us |
| 2 | release from zero, full VDD, 22 us | nbias at VSS, pbias at VDD | zero_state_pct, per output | 22 us, 20 us after the release |

The forced start runs first and sets I_final for the other figures. With pbias pulled to VSS the loop
starts from a high current, and after the release it settles from above. The current of each output at
30 us is its I_final, printed in uA as anchor_ua. From it

    err_20us_pct = 100 |I(20 us) - I_final| / I_final
    zero_state_pct = 100 I(22 us) / I_final
    release_margin_pct = 100 (I1 + I2 + I3 + I4 at t_x) / (sum of the four I_final)

where t_x is the time at which the start-up's sense node x first rises through VDD/2 after 30 us. The
forced-down ramp continues the same transient. A unity-gain buffer and a 1 pF capacitor track pbias
through 1 Mohm until 30 us and then hold it, and a source built on the held value forces pbias from
30 us on: at its settled value until 40 us, then up to VDD by 340 us, about 4 mV/us (from 0.67 V at
tt), which is slow enough that nbias follows the core current. Because the source starts at the value
that pbias already has, closing the switch does not kick the loop. As the current falls, MSU2 lets go
of x and MSU1 pulls it up, so release_margin_pct is the current at which the start-up would take over
again. When x never passes VDD/2, as on a block without the start-up, the margin is printed as 0. A
1e15 ohm load from xdut.x to ground keeps that node defined on such a block.

The deck voids the run with an `Error:` line when it would prove nothing:

- out1 moved by more than 0.1 % between 25 and 30 us, so I_final has not settled
- nbias is below 0.2 V at 30 us, so nbias is not a net of the block and the hold of mode 2 would sit on
  a loose node
- x is already above VDD/2 at 30 us, so the start-up is on at I_final
- the four sinks carry more than 1 % of their normal current while held in mode 2
- a transient left the rails twice (below)

### The resistor's second root

The kit's res_xhigh_po model lowers its body resistance with the voltage across it and turns negative at
about 100 V, so ngspice can land on a second root with s2 at 1e4 to 1e8 V, or with pbias at -0.58 V and
72 uA a sink, from an operating point or from a time step. Every solution of that kind we have seen had
a probed net far outside the rails, and some had every output current at its normal value, so the
figures alone do not show it. The bench keeps three defences.

1. No operating point is solved for the forced-down ramp, because it continues the forced start. The
   earlier deck ran the ramp as a transient of its own, whose operating point with pbias held at its
   I_final value landed on the root for about one run in 600 (sample 47 of `signoff sim
   signoff/bias.toml startup --schematic --corner ff_cold_low_rhigh --samples 100 --seed 61231` had s2
   at 1.39e8 V with normal output currents, and both tries left the rails). In the same run with this
   deck, that sample gave a start-up error of 0.00015 %, a zero state of 99.9999 % and a release margin
   of 11.83 %, and none of the 100 samples lost a figure (2026-12-26).
2. The two operating points that remain (the forced start and the release from zero) are solved with s2
   held at VSS through a switch that lets go at 0.5 us. In both the loop carries no current through R,
   so the hold carries none in the running solution, while a solution on the second root of a
   one-segment resistor would need about an ampere through it. The supply ramp starts from 0 V with
   uic and solves no operating point.
3. Every transient is checked on nbias, pbias, vcas, iref and s2 (M2's source, held defined by a 1e15
   ohm load like x). One whose probed nets go more than 0.3 V past either rail is repeated once with
   `option noopiter` (its operating point by gmin stepping alone) and a finer step (5 ns, or 50 ns for
   the 340 us run), and printed as a `note:` line. A second miss is an `Error:` line, never a figure.
   x is not checked, because it kicks to about -0.14 V below VSS on a real supply ramp.

The hold of s2 narrows the root and does not remove it. In the 300-sample run of docs/bias.md one die
still landed there in both operating points, with about 0.7 A through the hold, and the retry gave its
figures. On the four-segment resistor of the test sizing,
hints that put s2 and the first segment's first node at 100 V, with every other net at its running
value, still drive the forced start's operating point to an overflow in the resistor's expression in
the default mode, and the run ends as an error (the case "startup strong push" below, a listed miss).

We hold the labelled nets with switches rather than `.ic`, because on the extracted block `.ic` with
`uic` would reach only one piece of a net.

### Time steps and Gear integration

The forced start and the ramp run as `tran 1u 340u` (no step over 1 us), the supply ramp and the
release from zero as `tran 200n 20u` and `tran 200n 22u`. Steps are otherwise set by ngspice's local
truncation error. With the trapezoidal rule, the default, the stiff nodes of the block ring from step to
step once the steps grow, and the output currents alternate between two values on consecutive points
(3.997963 and 3.997975 uA at the end of the earlier deck's supply ramp for the test sizing at tt,
-40 C, 1.62 V, in our own harness). At some dice the swing is much larger: err_20us_pct of the earlier
deck read 0.186 % at sf_cold_low sample 19, and 0.00013 % for the same die and steps with Gear
integration. Gear integration (`.option method=gear`) damps the ringing, and with it the figures no
longer depend on the step.

Each figure of this deck was compared with two fine-step runs of the earlier deck (forced start at
20 ns, supply ramp and release at 50 ns, forced-down ramp at 1 us), one with the trapezoidal rule as it
was and one with Gear integration, in `signoff sim` at the 14 corners without mismatch and on the 40
Monte Carlo samples of each of the four start-up corners (2026-12-26, the same netlist and seeds as
signoff's):

| figure | tolerance | against fine-step Gear, worst | against fine-step trapezoidal, worst |
|---|---|---|---|
| anchor_ua | 0.01 % | 0.0003 % | 0.0003 % |
| err_20us_pct | 0.01 points | 0.00003 points | 0.19 points (the ringing; 0.031 at the corners) |
| zero_state_pct | 0.01 points | 0.0002 points | 0.01 points |
| release_margin_pct | 2 % of the figure | 0.42 % | 1.3 % |

The lowest release margin of those 160 samples, 5.08 % at ss_hot_low sample 31, reads the same in all
three runs. The tolerances keep a 10 % start-up error from ever reading as 5 %, and a release at
1.2 % from reading as 2.4 %. A run of the deck takes 2.3 to 2.6 s on one core, against 4.6 to 7.0 s
for the earlier deck.

### The post script

Signoff runs tests/cases/startup_post.py after every start-up run, with SIGNOFF_DIR and
SIGNOFF_CORNER set. It reads the four anchor_ua lines of run.log and divides each by the sink current
that the sizing predicts at that corner without mismatch, `[prediction.corner.<corner>].iout_ua` of
sizing/bias.toml, or of the file named by TONMIR_SIZING. The run is refused, with a non-zero exit, when
any ratio lies outside 0.5 to 2 (both ends are accepted), when an anchor_ua line is missing, extra or
garbled, or when the sizing cannot be read or has no positive iout_ua at the corner. A passing run
prints the least and the greatest ratio as two anchor_ratio lines. The window is wide because it only
has to tell the running state from a false state of the loop. The currents themselves are judged by
the current rows.

### Why I_final does not come from an operating point

Earlier versions of the deck took I_final from an `op` at full VDD. On this block the op can end on a
solution that no start-up reaches, while the transients settle normally, and every figure divided by
I_final is then wrong. For example, in a run of `python3 tests/bias_bench.py` on 2026-12-25 before its
own op decks carried `.nodeset` hints, the op at tt and 1.8 V of the test sizing with MSU2 at 1.335 by
4 um ended at 133 uA in each sink and 283 uA from VDD. An op of the same deck with pbias printed put
that state at pbias = -0.68 V. The forced start leaves the solver no such choice, because its op is
taken with pbias held at VSS and the loop then settles in time. The deck has no `.nodeset`.

The start-up branch is what starts the block. In the test run below, the copy of the netlist without
Xmsu1 to Xmsu4 gave err_20us_pct = 99.9997 % and zero_state_pct = 0.00045 % on every output, and
release_margin_pct = 0, so the block stayed off after the ramp and in the zero-current state after the
release. Its anchor_ua came out at 5.0009 uA, within 0.0002 % of the block with its start-up, so the
forced start finds I_final without the start-up's help.

## Ripple

The ripple bench puts a sine of 15 mV amplitude (30 mV peak to peak) in series with the supply
source. At 1, 10, 100 and 200 MHz it runs eight periods from the operating point, with a step of a
fiftieth of a period, and keeps the last four. For each output and frequency

    change = 100 (max I - min I) / I_op

where I_op is the current of the operating point without ripple. iout_change_pct is the worst of the
four frequencies, and the change of out1 at each frequency is printed as well (out1_change_pct_at_1e6
and so on).

## Curves of the datasheet

Three more decks draw the curves of docs/datasheet.md, which tools/datasheet.py runs through `signoff
sim signoff/datasheet.toml` and plots. They are not rows of the specification.

| deck | run | curve |
|---|---|---|
| tests/cases/output_curve.sp | out1 holds 0.9 V for 10 us, ramps to 0 V and then up to 1.8 V at 5 mV/us, the other outputs at 0.9 V | the rising ramp, out1's current against its voltage |
| tests/cases/supply_curve.sp | VDD ramps from its value down to 1.4 V and then up to 2.0 V at 5 mV/us, every output at 0.9 V | the rising ramp, the sink and supply currents against VDD |
| tests/cases/startup_curve.sp | the supply ramp of startup.sp (every node at 0 V with uic, Gear integration), run on to 40 us | the four sink currents and VDD against time |

The two ramps carry the current bench's hints, the diode on s2 and the rail check, and each deck writes
its curve with `wrdata` into its run folder. A ramp is not a static sweep: at tt and 1.79 V the rising
supply ramp reads 17 nA more supply current and 0.05 % more sink current than the falling one.

## Figures at tt

From `python3 tests/bias_bench.py`, run on 2026-12-26 on the schematic that tonmir writes from
tests/cases/bias_sizing.toml, with MSU2 as one finger of 2.665/4 um (a third of M1's W/L), at tt,
27 C and VDD 1.8 V. The four outputs gave the same figures to the digits shown.

| figure | tt |
|---|---|
| idd_ua | 11.648 uA |
| iout_ua | 5.00092 uA |
| line_pct_per_v | 1.1232 %/V |
| dev_pct | 0.0684 % |
| anchor_ua | 5.00092 uA |
| err_20us_pct | 0.000067 % |
| zero_state_pct | 99.9999 % |
| release_margin_pct | 11.63 % |
| out1 change at 1, 10, 100, 200 MHz | 0.309, 0.310, 0.148, 0.212 % |
| iout_change_pct | 0.310 % (at 10 MHz) |

## Checks of the testbenches

`python3 tests/bias_bench.py` writes the netlist with target/release/tonmir and runs each deck with
the header `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, `.temp 27` and
`.param vdd=1.8`, in a folder of its own under build/tests/bias_bench/ with one ngspice thread. Its
run of 2026-12-26 (`taskset -c 2 python3 tests/bias_bench.py`, with the start-up and compliance decks
described above) took 166 s on one core, against 241 s for the run of 2026-12-25 with the earlier decks. It passed
every check below except the strong push, which is a listed miss (see The resistor's second root).
With the guards on s2 and their four checks the script took 281 s on one core (`taskset -c 4 python3
tests/bias_bench.py`, 2026-12-26, with other jobs on the other cores) and passed the same way.
Against that earlier run, the figures of its slowest benches moved within the tolerances above:
anchor_ua agrees to the five digits recorded then (5.0009 uA), err_20us_pct moved by 0.0012 points,
zero_state_pct by less than 0.001 points, release_margin_pct by 0.4 % of its value (11.58 to 11.63 %)
and dev_pct by 0.15 % (0.0685 to 0.0684 %).

| check | expected | result |
|---|---|---|
| iout_ua | 4.5 to 5.5 uA, the window of sink_current_tt | 5.00092 uA |
| idd_ua | within 5 % of the design currents' 11.70 uA | 11.648 uA |
| iout_ua and idd_ua against our own op run at 1.8 V | within 0.01 % | equal |
| line_pct_per_v | 0.1 to 3 %/V | 1.1232 %/V |
| line_pct_per_v against our own op runs at 1.62, 1.8 and 1.98 V | within 1 % | 1.1232 %/V from the op runs |
| dev_pct | above 0 and below 0.5 % | 0.0684 % |
| dev_pct with the cascode gates of sink 1 on out1 instead of vcas | over 10 % on out1, the others unchanged | 99.11 % on out1, 0.0684 % on the others |
| supply and compliance with `ngbehavior=hsa` | within 1 % of the default mode | equal |
| anchor_ua, err_20us_pct, zero_state_pct | 4.5 to 5.5 uA, below 1 %, 99 to 101 % | 5.00092 uA, 0.000067 %, 99.9999 % |
| release_margin_pct | 1.2 to 50 %, the sizing's window for the release | 11.63 % |
| anchor_ua against iout_ua of the current bench | within 0.1 % | equal to six digits |
| release_margin_pct against our own op runs (below) | 0.9 to 1.01 times | 11.63 % against 12.00 %, 0.969 times |
| startup with `ngbehavior=hsa` | within 0.1 % (anchor_ua) and 0.1 points (the % figures) | worst 2e-10 |
| startup with `.nodeset` nbias 0.35 V and pbias VDD - 0.3 V, default and HSPICE mode | within 0.001 % (anchor_ua) and 0.001 points (the % figures) of the same mode without hints | worst 9e-10 (default) and 2e-10 (HSPICE mode) |
| startup with the `.nodeset` of tests/cases/startup_false_root.sp (where sample 47 landed), default and HSPICE mode | within 0.01 % (anchor_ua), 0.01 points (err_20us_pct, zero_state_pct) and 0.05 points (release_margin_pct) | 0.0014 %, 0.0014 points and 0.0026 points in both modes |
| startup with the `.nodeset` of tests/cases/startup_strong_push.sp | the same, or an error and no figure | listed miss, an error (`out of range for ^`) in the default mode |
| startup_post.py on the run folder at tt with the test sizing | exit 0 | exit 0, anchor_ratio 1.0000 |
| startup_post.py with a copy of the test sizing whose tt iout_ua puts the anchor at 2.02 times (2.4757 uA) | non-zero exit | exit 1 |
| the same at 0.495 times (10.1029 uA) | non-zero exit | exit 1 |
| startup without Xmsu1 to Xmsu4 | zero_state_pct below 1 %, err_20us_pct above 90 %, release_margin_pct 0, anchor_ua within 0.1 % of the block with its start-up | 0.00045 %, 99.9997 %, 0, 5.00091 uA |
| startup with nbias renamed | the run fails | fails on its own error line |
| iout_change_pct | 0.01 to 3 %, and the worst of the four frequencies | 0.310 % (at 10 MHz) |
| out1 at 1 MHz against our own run, read in Python | within 2 % | 0.309 % from the Python reading |
| every bench with bias missing, and with a bias of three ports | the run fails | fails |
| current, supply, compliance and ripple with a rail bound on nbias that every run crosses | the run fails on its own error line | fails, "left the rails" |

The diode on s2 and the rail check of the current, supply, compliance and ripple benches were compared
with the decks before them at the 14 corners, in `signoff sim` runs of the four benches with
`--samples 0` on both netlists of the block (2026-12-26; spec/values.csv of each pair joined by row,
corner and order). The tolerance is 0.1 % of each figure. The largest change of each row:

| row | Magic's netlist | the merged netlist |
|---|---|---|
| line_regulation | 0.018 % (ss_cold_low) | 0.030 % (tt, 0.359378 to 0.359269 %/V) |
| compliance | 0.021 % (tt) | 0.026 % (ss_cold_low) |
| supply_current | 0.0001 % | 0.0001 % |
| corner_spread, sink_current_tt | 0.0003 %, 0.0002 % | 0.0003 %, 0.0002 % |
| ripple (stretch) | 0.023 % (ff_cold_high) | 0.0004 % |

No run of either netlist left the rails. A first diode with IS = 1e-14 A moved the currents at
110 C by up to 0.011 % (its leakage grows to about 0.2 nA there), and the merged netlist's ripple at
tt by 0.32 %, so the decks use 1e-18 A.

The runs with low hints used to miss the 0.001-point check by a hair, because ngspice applies a
`.nodeset` to the first point of a `uic` transient as well and the hinted supply ramp started off
zero. Every op of the bench is now taken with pbias and s2 held, so the hints reach no figure, and both
runs pass (2026-12-26).

The op runs of these checks use reltol = 1e-6, because the line figure rests on a change of 0.4 % and
the default tolerances leave about 0.002 % of noise in each current. They carry the same `.nodeset`
hints as the benches (nbias 0.6 V, pbias VDD - 1.1 V). The hints went in because, with the 1.335/4 um
MSU2, the op at 1.8 V without them landed on the state at 133 uA described under Start-up. With the
2.665/4 um MSU2, scratch copies of the op deck without the hints at 1.62, 1.8 and 1.98 V all land on
the running state (5.0009 uA a sink at 1.8 V, 2026-12-25), and the hints stay.

The second reading of the release margin pins pbias with a plain voltage source and bisects it by
operating points, 20 steps between VSS (x low) and VDD (x high), on x = VDD/2. The last two points
are interpolated, and the summed sink current there is taken in % of the summed anchor_ua. In the run
above x crossed VDD/2 with pbias at 0.8254 V. The ramp of the bench lags a little behind the static
answer, so it reads a few % low. A window of 0.9 to 1.01 times still catches a margin off by a factor
of two, or one read on the wrong side of the release (100 % minus the margin). We run these ops in the
default mode, because in a trial of the same deck in HSPICE mode on 2026-12-25 one of them stopped on
an overflow in the resistor's model.

The same checks, run on 2026-12-25 with the script's SIZING pointed at the earlier test sizing (MSU2
as two fingers of 2/1 um) and a folder of their own, also all passed. That run gave
release_margin_pct = 3.793 % against 3.872 % from the ops (0.980 times), err_20us_pct = 0.000056 %
and the same anchor_ua of 5.0009 uA.

The functions of startup_post.py are tested without a simulator by tests/test_startup_post.py
(`/usr/bin/python3 -m pytest -q tests/test_startup_post.py`, 36 cases, all passing on 2026-12-25).
They cover ratios exactly at 0.5 and 2, just inside and just past each, every output in turn, low and
high anchors in both orders, a garbled and a missing anchor_ua line, a missing corner, a sizing that is
not TOML or has the wrong shape, an iout_ua that is not a positive number, and the environment of the
script.
