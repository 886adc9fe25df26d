# The bias block

The bias block is a constant-gm beta-multiplier reference that feeds four 5 uA wide-swing cascode
sinks. The core runs at 2.5 uA a branch with K = 4, so gm of M1 is 1 / R. The PMOS mirror copies the
core current twice into iref (5 uA) and a quarter of that into vcas (1.25 uA), which are the reference
and bias inputs of a 1:1:1:1:1 wide-swing sink mirror. The core and the PMOS mirror are 4 um long,
M2 has an NMOS cascode M2c on vcas, and M3 to M6 have low-voltage PMOS cascodes on vpc. A start-up
branch pulls pbias towards VSS until the core carries about a tenth of its current, and a 1 pF MIM
array decouples pbias to VDD.

Today the block exists as its schematic. `tonmir bias --sizing sizing/bias.toml --out build/bias`
writes build/bias/bias.spice from the committed sizing (docs/sizing.md), and every part of it is a cell
that the library draws: the sizes are read from the sizing file and never retyped. The layout is the
next step, so signoff judges every row on the schematic (the items ROW/schematic), and each row stays
in signoff/pending until the extracted block meets it.

## Circuit

| instance | cell | library primitive | nets in port order |
|---|---|---|---|
| Xcore | bias_core | 1:4 pair, M1 (A) and M2 (B) with sources apart, pattern BBBBAABBBB | nbias d2 nbias nbias VSS s2 VSS |
| Xm2c | bias_m2c | transistor | pbias vcas d2 VSS |
| Xpmir | bias_pmir | PMOS wide-swing mirror, ratio 2:2:4:1 (M4 reference, M3, M5, M6), cascodes M4c, M3c, M5c, M6c, Mpb as its bias device | pbias vpc nbias iref vcas VDD VDD |
| Xmnb | bias_mnb | transistor, two in series | vpc nbias VSS VSS |
| Xmsu1 to Xmsu4 | bias_msu1 to bias_msu4 | transistors, MSU1 five in series | x VSS VDD VDD, x nbias VSS VSS, pbias x VSS VSS, vpc x VSS VSS |
| Xsink | bias_sink | NMOS wide-swing mirror 1:1:1:1:1 with its own rail, cascode and MWS sizes | iref vcas out1 out2 out3 out4 VSS VSS |
| Xr | bias_r | res_xhigh_po array | s2 VSS VSS |
| Xc | bias_c | cap_mim_m3_1 array, 4 units of 11 um | pbias VDD |

The mirror cells keep their own port names, so inside bias_pmir the reference input iref is the net
pbias of the block and ib is vpc. MSU1 is a weak, always-on PMOS (gate on VSS) that pulls x up, so
the zero-current state always has something to leave by. MSU2 has M1's gate and length and a third of
M1's W/L, so it copies a third of M1's current. While that copy is below MSU1's pull-up, x stays high and
MSU3 and MSU4 pull pbias and vpc down, which turns the PMOS mirror on. Once M1 carries about three
times MSU1's current (11.5 % of its normal current at tt), MSU2 wins, x falls and the start-up devices
are off. Section Start-up under mismatch gives the threshold at every corner.

## Devices

Sizes are per finger (sizing/bias.toml). The operating point is one finger's at tt, 27 C, 1.8 V with
every output at 0.9 V, from `python3 sizing/op_table.py` (2026-12-25) on the schematic. The MSU2 row is
from the run after the start-up repair, the others from the run before it, and every figure they share
agreed.

| device | fingers x W / L (um) | Id (uA, a finger) | gm/Id (1/V) | vdsat (V) | VDS over vdsat |
|---|---|---|---|---|---|
| M1 | 4 x 2 / 4 | 0.631 | 16.1 | 0.106 | 6.07 |
| M2 | 16 x 2 / 4 | 0.158 | 21.0 | 0.067 | 2.39 |
| M2c | 8 x 2 / 1 | 0.315 | 22.0 | 0.059 | 7.85 |
| M3, M4, M5, M6 | 8, 8, 16, 4 x 2 / 4 | 0.315 | 11.5 | 0.134 | 1.20 |
| M3c, M4c, M5c, M6c | 4, 4, 8, 2 x 2 / 1 | 0.631 | 14.8 | 0.107 | 7.6 to 9.5 |
| Mpb | 2 x 1 / 18 | 0.148 | 6.7 | 0.253 | 4.91 |
| Mnb | 1 x 2 / 4, two in series | 0.296 | 11.8 | 0.106 | 0.32 (the lower of the two) |
| MSU1 | 1 x 0.42 / 20, five in series | | | | |
| MSU2 | 1 x 2.665 / 4 | 0.108 | 10.7 | 0.106 | 0.07 (x held low) |
| MSU3, MSU4 | 1 x 0.42 / 1 | off | | | |
| sink M1, M2 | 12 x 2 / 4 | 0.421 | 17.7 | 0.092 | 2.07 |
| sink M3, M4 | 8 x 2 / 1 | 0.631 | 20.4 | 0.069 | 6.2 to 10.4 |
| sink MWS | 2 x 0.5 / 6.665 | 0.631 | 6.6 | 0.256 | 3.24 |
| R | res_xhigh_po, 1.41 um by 15.505 um, one segment | | | | 22.95 kohm at tt |
| C | 4 units of 11 um | | | | 0.995 pF |

## Ports, nets and currents

| name | kind | function |
|---|---|---|
| VDD | port | supply, 1.62 to 1.98 V |
| VSS | port | ground and substrate |
| out1 to out4 | port | 5 uA sinks, compliance 0.4 to 1.4 V |
| nbias, pbias | labelled net | core gate nets, probed by the benches |
| vcas | labelled net | cascode gate of the sink mirror (drain of M6c and MWS) and gate of M2c |
| iref | labelled net | drain of M5c, the reference input of the sink mirror |
| vpc | net | gate of the PMOS cascodes |
| x | net | start-up sense node (drain of MSU1 and MSU2, gate of MSU3 and MSU4), probed by the start-up bench for the release margin, so the layout must label it as well |

The design currents at tt are 2 x 2.5 uA in the core, 5 uA into iref, 1.25 uA into vcas, 0.37 uA in
the vpc branch and 0.08 uA in MSU1, 11.70 uA in all (the current bench reads 11.76 uA).

## Rows at every corner

From `taskset -c 0,1 signoff run signoff/bias.toml` on 2026-12-26, with the start-up and compliance
benches of docs/bias_benches.md, on the schematic.
Each figure is the worst of the four outputs. The line and compliance rows run at 1.8 V at each
corner's process, temperature and passives. Release is the start-up bench's release_margin_pct without
mismatch. Sigma and band come from 50 Monte Carlo samples at the five corners that the specification
names for them, and the rows under mismatch at the four start-up corners from 40 samples (below).

| corner | line (%/V) | compliance (%) | start-up (%) | zero state (%) | release (%) | IDD (uA) | sinks (uA) | ripple (%) | sigma, worst sink (%) | band, 3 sigma (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.398 | 0.085 | 6.87e-05 | 100.0000 | 11.48 | 11.76 | 5.048 | 0.278 | 1.11 | 96.62 to 103.28 |
| ss_cold_low | 0.510 | 0.110 | 0.000127 | 99.9999 | 9.65 | 7.97 | 3.427 | 0.411 | 1.40 | 95.73 to 104.14 |
| ss_hot_low | 0.327 | 0.073 | 4.67e-05 | 100.0000 | 5.87 | 12.59 | 5.429 | 0.256 | | |
| ff_cold_high | 0.541 | 0.123 | 8.51e-05 | 99.9999 | 21.16 | 11.57 | 4.932 | 0.348 | 1.30 | 96.03 to 103.86 |
| ff_hot_high | 0.311 | 0.086 | 3.62e-05 | 100.0000 | 11.34 | 18.30 | 7.862 | 0.179 | | |
| ff_hot_low | 0.311 | 0.086 | 3.79e-05 | 100.0000 | 5.64 | 18.19 | 7.853 | 0.204 | | |
| sf_cold_low | 0.613 | 0.134 | 7.68e-05 | 99.9999 | 7.93 | 9.37 | 4.037 | 0.443 | | |
| sf_hot_high | 0.351 | 0.083 | 9.57e-06 | 100.0000 | 11.13 | 14.96 | 6.426 | 0.199 | | |
| fs_cold_low | 0.463 | 0.106 | 0.000117 | 100.0000 | 10.57 | 9.42 | 4.046 | 0.379 | 1.36 | 95.84 to 104.02 |
| fs_hot_high | 0.290 | 0.078 | 4.93e-05 | 100.0000 | 13.06 | 15.00 | 6.430 | 0.197 | | |
| ss_cold_low_rlow | 0.447 | 0.085 | 4.38e-05 | 100.0000 | 6.56 | 11.68 | 5.035 | 0.370 | | |
| ff_hot_high_rhigh | 0.350 | 0.095 | 7.63e-05 | 99.9999 | 16.69 | 12.50 | 5.346 | 0.261 | | |
| ss_hot_high_rlow | 0.304 | 0.091 | 7.58e-06 | 100.0000 | 8.29 | 18.64 | 8.027 | 0.142 | | |
| ff_cold_low_rhigh | 0.643 | 0.166 | 8.34e-05 | 100.0000 | 12.49 | 7.83 | 3.360 | 0.469 | 1.41 | 95.74 to 104.19 |
| limit | 3 | 2 | 10 | at least 90 | at least 1.2 (our own rows) | 35 | 3.75 to 6.25 (stretch) | none (stretch) | 1.5 | 95.5 to 104.5 |

Under mismatch, at sf_cold_low, ss_cold_low, ss_hot_low and ff_cold_low_rhigh with 40 samples each,
the worst start-up error was 0.000169 % (ff_cold_low_rhigh sample 38), the lowest zero-state figure
99.9998 % (ff_cold_low_rhigh sample 34) and the lowest release margin 5.08 % (ss_hot_low sample 31).
One run of the 174 needed the bench's retry: the supply ramp of sf_cold_low sample 25, repeated with a
5 ns step.

Every binding row is met on the schematic at every corner, and sink_current_tt reads 5.048 uA. The
stretch row corner_spread misses at seven corners (3.36 to 8.03 uA), as the architecture expects of a
loop that holds gm at 1 / R. The band has the thinnest margin, 95.73 % against 95.5 % for out2 at
ss_cold_low. The new MSU2 has one finger where the old one had two, so the Monte Carlo draws of every
later device moved, and with them sigma and band (out2 at ff_cold_low_rhigh read 1.35 % before the
repair and 1.41 % now). The lowest mean less five sigma (the goals, which signoff computes only from
the extracted block) is 92.9 % for out2 on these figures.

The benches are described in docs/bias_benches.md (current, supply, compliance, start-up, ripple) and
docs/mismatch.md (the Monte Carlo bench).

## Predictions against simulation

The sizing's predictions at tt and at each row's worst corner, from `python3 sizing/size_bias.py` (run
size-1 of docs/sizing.md, unchanged in these figures by the later runs), beside the signoff run above.

| figure | predicted tt | simulated tt | predicted worst | simulated worst |
|---|---|---|---|---|
| row 1, line regulation (%/V) | 0.30 | 0.398 | 0.55 (ss_cold_low) | 0.643 (ff_cold_low_rhigh) |
| row 3, compliance (%) | 0.11 | 0.085 | 0.20 (ss_cold_low) | 0.166 (ff_cold_low_rhigh) |
| row 5, current into VDD (uA) | 11.70 | 11.76 | 18.46 (ss_hot_high_rlow) | 18.64 (ss_hot_high_rlow) |
| sink sigma (%) | 0.86 | 0.82 to 1.11 | 1.10 (ff_cold_low_rhigh) | 1.05 to 1.41 (ff_cold_low_rhigh) |

Row 5 agrees within 1 %. Three predictions are off by more than 20 %:

- Row 1 at tt is 25 % low. The sizing reads Mpb, whose fingers are 1 um wide, from tables swept at
  2 um. It predicts M3 to M6 at 1.64 times their saturation voltage (size-1), while the schematic has
  them at 1.20 with vpc at 0.556 V (`python3 sizing/op_table.py`), so vpc sits higher than the sizing
  assumes. Near that knee the PMOS gds/Id is larger and the cascodes pass more of it to the outputs.
  Row 1 is still five times under its limit.
- Row 3 at tt is 29 % high. The cause is not established. Both figures are under a tenth of the
  limit.
- Sigma of the worst of the four sinks is 28 % above its prediction at ff_cold_low_rhigh. The mean
  over the four sinks is 1.23 %, 12 % above, and a 50-sample sigma has a standard error of about 10 %,
  so part of the gap is the draw (the run before the start-up repair, with other draws, read 1.18 to
  1.35 %). The sizing's target of 1.2 % at the worst Monte Carlo corner (review case S3) is missed by
  the worst sink (1.41 %) while the row's 1.5 % is met.

The sizing is not mended for these yet. Tables of narrow fingers, or Mpb drawn with 2 um fingers,
would settle the first.

## Start-up under mismatch

Row 4 must hold on every die. A review draw of 100 samples at six corners (`signoff sim` of the old
start-up bench, its fixed seeds) reported sample 39 at sf_cold_low stuck at 5.7 % of its current and
three dice (ff_cold_low_rhigh sample 32, sf_cold_low sample 75, ss_hot_low sample 89) whose I_final
sat on a low state. We re-ran each of them with signoff's own deck and its .spiceinit (HSPICE mode,
which the mismatch draws depend on). In all four the supply ramp and the release from zero settled at
the normal current. What moved was the old bench's operating point, which gave I_final. At sample 39
it converged to 72.1 uA a sink with pbias at -0.58 V, so the ramp's normal 4.09 uA read as 5.65 % of
it (err_20us_pct 94.3). At the other three it converged to a few % of the normal current, so the
error read 2290 to 4210 %. Neither is a state of the circuit. A sweep with pbias forced shows the
circuit pushing 1.3 mA into pbias at -0.58 V.

The cause is in the kit's res_xhigh_po model. Its voltage coefficient multiplies the body resistance
by 1.12 - 0.12 sqrt(1 + (1.30 V Efac)^2), which turns negative at about 100 V across our 15.5 um body,
so the model has a second root with s2 at 1e4 to 1e8 V. Newton can land there from an operating point
or from a time step. Every such solution we found had a labelled net outside the rails.

### The bench

The start-up bench takes I_final from a forced start rather than from an operating point. I_final of
each output is the current 30 us into a transient in which pbias is held at VSS for 2 us and then let
go, so the loop settles from above. The supply ramp and the release from zero are taken against it.
The post script tests/cases/startup_post.py refuses a run whose anchor lies outside 0.5 to 2 times the
sink current that the sizing predicts at that corner without mismatch.

The forced-down ramp that reads the release margin continues the forced start in the same transient,
so no operating point is solved for it. The first version of the repaired bench ran it as a transient
of its own, and about one run in 600 lost its figures there: the operating point with pbias held at
its I_final value landed on the resistor's second root (sample 47 of `signoff sim signoff/bias.toml
startup --schematic --corner ff_cold_low_rhigh --samples 100 --seed 61231` had s2 at 1.39e8 V while
every output carried its normal current). With the present deck that sample gives a start-up error of
0.00015 %, a zero state of 99.9999 % and a release margin of 11.83 %, and every one of the 100 samples
gives its figures (2026-12-26). The two operating points that remain, of the forced start and of the
release from zero, are solved with s2 held at VSS, where it sits in both. Each transient is checked on
nbias, pbias, vcas, iref and s2, and one that goes more than 0.3 V past either rail is repeated once
with a finer time step and its operating point solved by gmin stepping alone. A second miss is an
error, never a figure. The bound leaves room for the small kicks below VSS of a real ramp (x reached
-0.14 V on one), while every false solution we saw had a net volts or more outside.
docs/bias_benches.md describes the bench, its Gear integration and its comparison with the
fine-step runs of the earlier deck.

### States of the loop

`tests/loop_states.py` breaks the loop at pbias with the start-up held off (x at 0 V), sweeps pbias
from below VSS to VDD, drops the points where the resistor model's second root shows (s2 between 4e3
and 2e8 V), and lists every crossing of the forcing current. It also finds the stall current, the
highest current from which the loop alone does not reach 90 % of its normal value within 10 us (row
4's ramp leaves 10 us once VDD is up) or within 20 us. Runs of 2026-12-25, `/usr/bin/python3
tests/loop_states.py --corner C --sample N --jobs 2` (sample 0 has no mismatch):

| die | equilibria | dropped points | stall, 10 us (%) | stall, 20 us (%) |
|---|---|---|---|---|
| sf_cold_low, sample 39 | the normal state only, stable | 2 of 1671 | 0.472 | 0.208 |
| tt, no mismatch | the normal state only, stable | 9 of 1851 | 0.385 | 0.165 |
| ff_cold_low_rhigh, no mismatch | the normal state only, stable | 5 | 0.560 | 0.247 |
| ff_cold_low_rhigh, sample 32 | the normal state only, stable | 2 | 0.597 | 0.261 |
| ss_cold_low, no mismatch | the normal state only, stable | 5 | 0.547 | 0.237 |
| ss_hot_low, no mismatch | the normal state only, stable | 5 | 0.436 | 0.190 |
| sf_cold_low, no mismatch (run of 2026-12-26) | the normal state only, stable | 3 of 1671 | 0.468 | 0.207 |

The loop has no low equilibrium at any of these dice, and no zero-current one either: with pbias at
VDD the forcing current is still -4e-11 to -9e-11 A, so leakage drives the loop up, far too slowly to
count. Sample numbers depend on the netlist, because a change of finger count reshuffles the draws, so
sample 39 here is not the review's die. That die, on the netlist the review ran (MSU2 of two 2/1 um
fingers), gave the same picture: the normal state only, stall at 0.464 % (10 us) and 0.204 % (20 us).
The highest stall current found is 0.597 % of the die's own current, so twice that, 1.2 %, is the
floor for the start-up's release.

### The start-up

MSU1 stays the pull-up from VDD. MSU2 now has M1's length (4 um) and a third of M1's W/L in one finger
(2.665 / 4 um), so the release is set by that ratio against MSU1 and scales with the core in every
corner. The old MSU2 (two fingers of 2 / 1 um, twice M1's W/L) let go at about 4 % at tt. A sixth of
M1's W/L was tried first, as the plan suggested. It put the release at 26 % at tt, 44.7 % at
ff_cold_high and 52 to 70 % at five crossings (cold, 1.98 V, high passives), past the rule of half the
corner's current, and at tt_cold_high_rlow the current bench's operating point found a state with the
start-up half on (x at 0.75 V), around which a transient oscillated between 1.1 and 8.4 uA. A third
halves the release and brings it inside the rule everywhere.

The threshold at every locked corner, in % of the corner's own current, as predicted by
sizing/size_bias.py (docs/sizing.md, The start-up) and as release_margin_pct of the start-up bench
without mismatch in `signoff run signoff/bias.toml` of 2026-12-26:

| corner | predicted | simulated | corner | predicted | simulated |
|---|---|---|---|---|---|
| tt | 9.53 | 11.48 | sf_cold_low | 5.58 | 7.93 |
| ss_cold_low | 7.38 | 9.65 | sf_hot_high | 9.80 | 11.13 |
| ss_hot_low | 5.84 | 5.87 | fs_cold_low | 7.82 | 10.57 |
| ff_cold_high | 15.63 | 21.16 | fs_hot_high | 11.51 | 13.06 |
| ff_hot_high | 9.06 | 11.34 | ss_cold_low_rlow | 5.05 | 6.56 |
| ff_hot_low | 4.46 | 5.64 | ff_hot_high_rhigh | 13.29 | 16.69 |
| ss_hot_high_rlow | 8.20 | 8.29 | ff_cold_low_rhigh | 8.44 | 12.49 |

Every corner lies between 5.6 and 21.2 %, above the 1.2 % floor by at least 4.7 times and below half
of the corner's current. Over the 40 crossings `make crossings` of 2026-12-26 read 3.97 % (ss_hot_low_rlow)
to 30.97 % (ff_cold_high_rhigh) (docs/crossings.md). The start-up draws MSU1's 108 nA at tt.

### The release margin on every die

The bench's fourth part forces pbias up from its I_final value at about 4 mV/us and reads the summed
output current at which x passes VDD/2, in % of the summed I_final. Our own row release_margin holds it
at 1.2 % or more on every one of 40 samples at sf_cold_low, ss_cold_low, ss_hot_low and
ff_cold_low_rhigh. The ramp lags a little, so it reads 3 to 4 % of its value low against operating
points bisected on x (tests/bias_bench.py).

### 300 samples with a seed of their own

`make mc-startup` (outside CI) runs `signoff sim signoff/bias.toml startup --schematic --corner
sf_cold_low,ss_cold_low,ss_hot_low,ff_cold_low_rhigh,tt --samples 300 --seed 52817 --out
build/mc_startup`, and tests/startup_table.py writes the table below from that run's
spec/values.csv and run folders. Seed 52817 is used by no other file of the project. Its run of
2026-12-26, with the deck and netlist of this section, took 14 min 17 s on six cores (77 CPU-minutes).
The table is generated by tests/startup_table.py; the sample numbers are signoff's.

| corner | samples | met row 4 and release margin | lost runs | worst start-up (%) | lowest zero state (%) | lowest release margin (%) |
|---|---|---|---|---|---|---|
| ff_cold_low_rhigh | 300 | 300 | 0 | 0.000165688 (528170223) | 99.9998 (528170036) | 10.6523 (528170031) |
| sf_cold_low | 300 | 300 | 0 | 0.000140035 (528170222) | 99.9999 (528170001) | 6.81576 (528170172) |
| ss_cold_low | 300 | 300 | 0 | 0.000162918 (528170269) | 99.9998 (528170023) | 8.23892 (528170172) |
| ss_hot_low | 300 | 300 | 0 | 0.000104161 (528170218) | 99.9999 (528170001) | 5.27319 (528170031) |
| tt | 300 | 300 | 0 | 0.000113814 (528170011) | 99.9999 (528170002) | 10.1108 (528170172) |

Every sample met row 4 and the release margin, and no run was lost.

Five of the 1500 runs needed the bench's retry, and each gave its figures with it: the supply ramp of
three (a time step on the resistor's second root), and at ff_cold_low_rhigh sample 528170031 the
operating points of both the forced start and the release from zero, which landed on a root with s2
at -0.69 V, 103 V across the resistor body and about 0.7 A through the hold of s2. The same draw with a
scratch copy of the deck without the hold (2026-12-26, not kept) also gave every figure, after seven
retries in six runs: that die landed there too, with s2 at -2.69 V and the current through the
junctions of M2, and one more die (sf_cold_low sample 528170036) landed in its forced start. The hold
narrows the root but does not shut it out, and the retry is what recovers such a run.
The earlier 300-sample run (seeds 3001 to 3300 through a runner of our own, with the bench before this
repair) lost two runs of 1500, both on the second root.

## Planted faults

Each fault is a patch to a copy of the generator, applied by signoff, and the block's schematic is
rebuilt with `make bias-cell`. Results from the signoff run above (2026-12-26, two cores).

| entry | patch | row | result on the schematic |
|---|---|---|---|
| startup_removed | MSU1 to MSU4 left out | startup | caught, 99.9999 % at ff_cold_high |
| startup_removed_zero_state | the same | no_zero_state | caught, 0.00038 % at ss_cold_low_rlow |
| startup_early_release | MSU2 drawn as before the repair, two fingers of 2 / 1 um | release_margin_corners | miss, lowest 2.21 % at ss_hot_low (2.21 to 3.76 % over the five corners) against at least 1.2 % |
| startup_release_below_stall | MSU2 as eight fingers of 5 / 0.5 um (W/L 80, forty times M1's) | release_margin_corners | caught, 0.170 % at ss_hot_low (0.170 to 0.449 % over the five corners) |
| sink1_halved | sink 1 with half the fingers in rail and cascode | ratio_band_out1 | caught, 3 sigma band 47.7 to 52.2 % over the five corners |
| sink1_halved_compliance | the same | compliance | miss, 0.166 % against 2 % |
| sink1_cascode_halved | sink 1's cascode with half its fingers | compliance | miss, 0.302 % against 2 % |
| sink1_cascode_halved_band | the same | ratio_band_out1 | caught, 94.90 % at ff_cold_low_rhigh |
| sink1_cascode_gate | sink 1's cascode gate on out1 instead of vcas | compliance | caught, 99.98 % at fs_cold_low |

The two compliance misses are the ones the plan and review case S1 expect: compliance is taken about
each output's own current at 0.9 V, so a sink halved as a whole, which keeps its current density, and
the steady offset of a halved cascode both divide out. Both stay entries and listed misses in
signoff/pending, and the design is not weakened to catch them. The halved cascode is caught by the
band row, but only at one corner and 0.6 points past its limit, so another seed could let it pass.

The early-release fault is a miss for a reason of its own. The old start-up lets go at 2.2 to 3.8 %
of the corner's current, and the release rows ask for twice the highest stall current of the loop,
1.2 %, because the loop has no low state above it (section Start-up under mismatch). The 5.7 % low
state that the plan expected the old start-up to let go below was the old bench's false operating
point. So the rows do not separate the old start-up from the new one, and we do not raise their limit
past what the loop's states support. The entry stays and is listed in signoff/pending with its figure.
An early release that is a defect, one under the stall current, is the entry
startup_release_below_stall. Its MSU2 lets go at 0.17 to 0.45 % at the five corners, under the stall
current of each (0.39 to 0.56 % at 10 us after release, tests/loop_states.py), while in the probe that led
to this entry row 4 still read at most 3.2 % (sf_cold_low), so row 4 alone would pass it. Both entries name our own row
release_margin_corners, which runs five start-up benches without mismatch, instead of the 160 runs
of release_margin (787 s in the two-core clean-clone CI run at commit 9646570, 21 s in the signoff
run above).

In the first signoff run of the block the mismatch bench refused every sample of sink1_halved, because
it accepted a sink only within half to twice its design current and the halved sink sits at exactly
half. The bench now accepts 0.2 to 5 times a sink's share of the reference (docs/mismatch.md).

## Crossings

`make crossings` (tests/crossings.py) runs the current, supply, compliance and start-up benches on the
schematic at all 40 crossings of the ranges: five processes, 1.62 and 1.98 V, -40 and 110 C, passives
high and low. In its run of 2026-12-26 (`make bias-cell`, then
`taskset -c 3-6 python3 tests/crossings.py --jobs 4`, with that day's start-up and compliance benches)
the block started and met every binding row at every crossing, and every forced-start anchor lay within
0.02 % of the current bench's sink current. The worst figures were:

| row | worst | crossing | limit |
|---|---|---|---|
| line_regulation | 0.66502 %/V | sf_cold_low_rhigh | 3 %/V |
| compliance | 0.16558 % | ff_cold_low_rhigh | 2 % |
| startup | 0.00015627 % | ff_cold_high_rhigh | 10 % |
| no_zero_state | 100 % | all 40 | at least 90 % |
| supply_current | 18.642 uA | ss_hot_high_rlow | 35 uA |
| release (our own row's figure, without mismatch) | 3.966 to 30.974 % | ss_hot_low_rlow, ff_cold_high_rhigh | 1.2 to 50 % |

corner_spread misses at the 20 crossings that are cold with high passives or hot with low passives.
The full table of all 40 crossings is in docs/crossings.md, from the same run. No crossing needed to
become a corner of signoff/bias.toml.

## Rules the block keeps

No row of the specification holds the sink current at the typical corner, so signoff/bias.toml carries
our own row sink_current_tt (each sink at tt, 1.8 V and 0.9 V within 10 % of 5 uA). A block whose M5
had M4's unit count instead of twice it would otherwise pass every relative row.

The mismatch bench divides each sink by the reference current, the summed drain currents of the PMOS
fingers whose drain is on iref (M5c here), found in the simulated netlist by net and device type and
checked against M5c's width. Dividing by the mean of the four sinks would read about 0.61 of the true
sigma (review cases C2 and S4, docs/mismatch.md).

Every wide-swing mirror is sized for ib = iref/4. A single nfet_01v8 sized for 0.22 V of overdrive at
1.25 uA (W = 0.5 um, L = 2 um) shows how far MWS moves when fed the full reference instead
(`make review-mws`, tests/cases/review/mws_overdrive.sp, tt, 27 C).

| ib | VGS (V) | VTH (V) | overdrive (V) |
|---|---|---|---|
| 1.25 uA (iref/4) | 0.7678 | 0.5477 | 0.2201 |
| 5 uA (iref) | 0.9926 | 0.5479 | 0.4447 |

## Open points

These are held by no row that signoff can list, because its lock check accepts only the pending rows
of the locked list, so they are kept here and in docs/review.md.

- The operating points of the current, supply and compliance benches still need `.nodeset` hints
  near the running state. What a plain operating point found at ff_hot_low, and what the old start-up
  bench's found under mismatch, was the res_xhigh_po model's second root (section Start-up under
  mismatch), not a state of the loop. Those benches do not yet check their nets against the rails as
  the start-up bench does.
- Exploratory runs (scratch decks, not kept) released the loop from a held pbias at every 50 mV
  between the normal state and VDD at tt_cold_high_rlow and fs_cold_high_rhigh, 300 us each. From the
  lowest currents, where the start-up fires, the sinks still swung by 5 to 50 % between 200 and 300 us,
  with the chosen MSU2 (a third of M1's W/L) as much as with the old one or with a sixth or a half,
  and less (5 %) with MSU3 and MSU4 at 4 um instead of 1 um.
  One such run ended at 70 % of the normal current while every probed net sat at its normal voltage,
  which points at the simulator rather than the circuit. Row 4 itself was met at every crossing and
  on every sample. Whether the loop rings after a start-up kick is not settled.
- The early-release fault is not caught (section Planted faults): the old start-up lets go at 2.2 to
  3.8 %, which already clears twice the highest stall current of the loop.
- The start-up bench's holds narrow the resistor model's second root but do not shut it out. Five of
  the 1500 runs of `make mc-startup` needed the bench's retry, and a harder push towards the root on
  the test sizing ends as an error (tests/bias_bench.py, startup strong push, a listed miss).
- The worst sink's sigma misses the sizing's 1.2 % target of review case S3, and the sizing's
  predictions of rows 1 and 3 are off by more than 20 % (above). Neither is mended yet.
- The resistor is a single segment of 15.5 um. A segmented layout needs a length that divides on the
  5 nm grid.
