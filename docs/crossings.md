# Crossings of the bias block

The lock signs the bias block off at 14 corners, chosen where the loop should sit at its extremes.
To check that choice we also run the block at every crossing of the specification's ranges. A
crossing is one process (tt, ss, ff, sf or fs), one end of the supply range (1.62 or 1.98 V), one end
of the temperature range (-40 or 110 C) and one passives corner, with res and cap both high or both
low as the lock pairs them. That makes 5 x 2 x 2 x 2 = 40 crossings. tests/crossings.py runs the
current, supply, compliance and start-up testbenches on build/bias/bias.spice at each of them and
judges the rows of signoff/bias.limits.toml. It also holds the start-up bench's I_final to the current
bench and reports the start-up's release margin. It is not part of CI.

A crossing is named like the lock's corners, with the passives always given. For example
ss_hot_high_rlow is ss at 110 C and 1.98 V with res and cap low, and fs_cold_low_rhigh is fs at -40 C
and 1.62 V with res and cap high.

## Running it

    make crossings
    taskset -c 0,1 python3 tests/crossings.py --jobs 2
    python3 tests/crossings.py --self-test

`make crossings` writes the schematic first (`bias-cell`). `--jobs N` sets how many ngspice runs go at
once (default 2), and every run uses one ngspice thread. The script exits with 1 when a crossing misses
a row or a run fails, and with 0 only when every crossing meets every row. `--self-test` runs the cases
of the anchor check below without ngspice and exits with 1 if any case comes out wrong. It is not wired
into `make test`.

Each run has its own folder, build/crossings/BENCH/RUN/, which holds run.sp, cells.spice (a copy of
the schematic), .spiceinit and run.log, so a run can be repeated with `ngspice -b run.sp` in
that folder. The table of results is written to build/crossings/table.md.

## How a run is built

We write each deck's header the way signoff writes it for a sky130 corner. It includes the kit's
files from $PDK_ROOT/sky130A/libs.tech/combined/ for the process (parameters_fet, the models,
corners/PROCESS.spice and its specialized cells) together with parameters_res, parameters_cap and
rescap/res_R__cap_C of the passives corner, and then sets `.option seed=1`, `.temp` and `.param vdd`.
The kit's own library offers high and low passives with tt transistors only, so the passives files
are swapped in by name. The .spiceinit holds the settings of a signoff run, `ngbehavior=hsa` (HSPICE
mode) and `num_threads=1` among them.

The rows line_regulation and compliance carry `at = {vdd = 1.8}`, so signoff judges them at 1.8 V with
each corner's process, temperature and passives. We do the same at each crossing. The supply and
compliance benches therefore run once for each process, temperature and passives corner, and the low
and high supply crossings share that run. A full pass is 120 runs: 40 current, 40 start-up, 20 supply
and 20 compliance.

## Rows

The limits are read from signoff/bias.limits.toml when the script starts.

| row | figure | limit | supply |
|---|---|---|---|
| line_regulation | supply.line_pct_per_v | at most 3 %/V | 1.8 V |
| compliance | compliance.dev_pct | at most 2 % | 1.8 V |
| startup | startup.err_20us_pct | at most 10 % | crossing |
| no_zero_state | startup.zero_state_pct | at least 90 % | crossing |
| supply_current | current.idd_ua | at most 35 uA | crossing |

Every one of the four outputs must hold its row. The stretch row corner_spread (current.iout_ua, 3.75
to 6.25 uA) is judged and printed as well, but it gates nothing, as in signoff. Our own row
sink_current_tt in signoff/bias.toml is not judged, because it holds the design current at tt, 27 C
and 1.8 V only, and no crossing lies there. The mismatch and ratio rows need Monte Carlo samples and
are left to signoff.

A run fails when ngspice prints an error line, exits non-zero or is still running after 30 minutes
(a guard against a hung simulator only). A figure line that is missing, unparsed or not finite also
fails the run. A failed run fails every crossing that uses it and is never counted as a pass.

### Anchor of the start-up bench

The start-up bench takes I_final from a forced start (pbias held at VSS for 2 us, then released, and
the sinks read at 30 us) and prints it as anchor_ua for each output. Row 4 is measured against it, so
a forced start that settled in the wrong state would pass row 4 against the wrong current. Under
signoff, tests/cases/startup_post.py holds each anchor within 0.5 to 2 times the sizing's predicted
sink current at the corner. A crossing has no prediction, so we hold the anchor to the mean iout_ua of
the current bench at the same crossing instead, through the same `check` of startup_post.py. Without
mismatch the four sinks agree, so the mean is the current of each. A start-up run whose anchor lies
outside the window is a failed run, and so is one that cannot be checked because the current run
failed or a figure is missing.

The table gives the anchor ratio furthest from 1 at each crossing. When both benches find the running
state the ratio is 1 to within 0.02 %, so any value further off points at one of the two benches. The
small residue comes from the current bench's operating point, which ngspice stops at its default
tolerances. On the 12 x 2/4 um sink rails, for example, it left the sinks at ff_cold_low_rlow 0.016 %
above the forced start (see Results).

### Release margin

The start-up bench also prints release_margin_pct: the summed output current at which the start-up's
sense node x passes VDD/2 while pbias is forced up from its I_final value, in % of I_final. Low values
mean the start-up lets go close to a stalled loop, and high values mean it turns on again while the
loop is still near its running current. Two limits are reported at every crossing:

| limit | value | source |
|---|---|---|
| floor | 1.2 % | our own row release_margin in signoff/bias.toml (read when the script starts) |
| ceiling | 50 % | design rule for the start-up threshold |

Neither fails a crossing. The row is a Monte Carlo row held at the start-up corners only, and the
ceiling is not a row. The script names every crossing past either limit, and a margin of 0 (the deck's
value when x never reached VDD/2 in the sweep) is named as a start-up that never turned on.

## Results

The figures below come from `taskset -c 2-7 python3 tests/crossings.py --jobs 6`, run on 2026-12-26
on the schematic that `make bias-cell` writes from sizing/bias.toml. In that sizing the sink rails are
20 fingers of 2/8 um, MWS is 2 x 0.5/8 um and R is 1.41 x 15.58 um, as `python3 sizing/size_bias.py`
wrote them that day, and MSU2 is still 1 x 2.665/4 um. The benches are the ones of the run on the
12 x 2/4 um rails earlier the same day. All 120 runs finished, every crossing met every gating row,
and the script exited with 0. With six jobs the pass took 34 s of wall time, and the longest single run
was compliance at tt_cold_rlow_vdd_1.8 (4.2 s). The self-test was not re-run on 2026-12-26. Its last
run, on 2026-12-25, passed its 9 cases.

Each column gives the worst of the four outputs. The iout_ua column gives the sink furthest from
5 uA, the anchor column the ratio furthest from 1, and the line and compliance columns are the 1.8 V
runs.

| crossing | idd_ua | iout_ua | line %/V | compliance % | startup % | zero state % | anchor ratio | release % | missed | stretch missed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold_low_rhigh | 7.8994 | 3.3922 | 0.48864 | 0.08561 | 0.00014381 | 100 | 1 | 11.299 | none | corner_spread |
| tt_cold_low_rlow | 11.541 | 4.971 | 0.43269 | 0.062599 | 5.8229e-05 | 100 | 1 | 7.6961 | none | none |
| tt_cold_high_rhigh | 8.0187 | 3.3982 | 0.48864 | 0.08561 | 6.1591e-05 | 100 | 1 | 27.628 | none | corner_spread |
| tt_cold_high_rlow | 11.666 | 4.9788 | 0.43269 | 0.062599 | 5.7363e-05 | 100 | 1 | 18.846 | none | none |
| tt_hot_low_rhigh | 12.47 | 5.3737 | 0.30501 | 0.052456 | 4.6777e-06 | 100 | 1 | 7.2096 | none | none |
| tt_hot_low_rlow | 18.322 | 7.9137 | 0.28778 | 0.067201 | 5.4853e-05 | 100 | 0.99995 | 4.8952 | none | corner_spread |
| tt_hot_high_rhigh | 12.561 | 5.3796 | 0.30501 | 0.052456 | 7.4626e-05 | 100 | 1 | 14.66 | none | none |
| tt_hot_high_rlow | 18.419 | 7.9215 | 0.28778 | 0.067201 | 1.18e-05 | 100 | 1 | 9.9491 | none | corner_spread |
| ss_cold_low_rhigh | 7.9642 | 3.423 | 0.45427 | 0.070035 | 2.7922e-05 | 100 | 1 | 9.9339 | none | corner_spread |
| ss_cold_low_rlow | 11.659 | 5.0252 | 0.40877 | 0.052294 | 6.3569e-05 | 100 | 1 | 6.7628 | none | none |
| ss_cold_high_rhigh | 8.0737 | 3.4286 | 0.45427 | 0.070035 | 4.558e-05 | 100 | 1 | 24.396 | none | corner_spread |
| ss_cold_high_rlow | 11.774 | 5.0325 | 0.40877 | 0.052294 | 7.8752e-05 | 100 | 1 | 16.605 | none | none |
| ss_hot_low_rhigh | 12.56 | 5.4171 | 0.30687 | 0.049612 | 8.2016e-05 | 100 | 0.99999 | 6.0268 | none | none |
| ss_hot_low_rlow | 18.501 | 7.996 | 0.2956 | 0.0902 | 6.6315e-06 | 100 | 0.99999 | 4.0806 | none | corner_spread |
| ss_hot_high_rhigh | 12.642 | 5.423 | 0.30687 | 0.049612 | 6.6285e-05 | 100 | 1 | 12.493 | none | none |
| ss_hot_high_rlow | 18.591 | 8.0044 | 0.2956 | 0.0902 | 6.5162e-05 | 100 | 1 | 8.4532 | none | corner_spread |
| ff_cold_low_rhigh | 7.8362 | 3.3619 | 0.53377 | 0.1062 | 0.00013344 | 100 | 1 | 12.784 | none | corner_spread |
| ff_cold_low_rlow | 11.428 | 4.9191 | 0.46386 | 0.076441 | 2.393e-05 | 100 | 1 | 8.7326 | none | none |
| ff_cold_high_rhigh | 7.9675 | 3.3684 | 0.53377 | 0.1062 | 8.5787e-05 | 100 | 1 | 31.379 | none | corner_spread |
| ff_cold_high_rlow | 11.565 | 4.9273 | 0.46386 | 0.076441 | 2.066e-05 | 100 | 1 | 21.453 | none | none |
| ff_hot_low_rhigh | 12.385 | 5.3325 | 0.30996 | 0.05814 | 6.7584e-05 | 100 | 1 | 8.4753 | none | none |
| ff_hot_low_rlow | 18.154 | 7.8358 | 0.28747 | 0.061254 | 2.6535e-05 | 100 | 1 | 5.7661 | none | corner_spread |
| ff_hot_high_rhigh | 12.485 | 5.3385 | 0.30996 | 0.05814 | 4.0862e-05 | 100 | 1 | 16.941 | none | none |
| ff_hot_high_rlow | 18.259 | 7.8439 | 0.28747 | 0.061254 | 2.6836e-05 | 100 | 1 | 11.523 | none | corner_spread |
| sf_cold_low_rhigh | 7.8848 | 3.3907 | 0.55606 | 0.096771 | 0.00012005 | 100 | 1 | 9.7705 | none | corner_spread |
| sf_cold_low_rlow | 11.527 | 4.9695 | 0.48643 | 0.068898 | 3.535e-05 | 100 | 1 | 6.6617 | none | none |
| sf_cold_high_rhigh | 7.9996 | 3.3975 | 0.55606 | 0.096771 | 2.1813e-05 | 100 | 1 | 25.355 | none | corner_spread |
| sf_cold_high_rlow | 11.647 | 4.9782 | 0.48643 | 0.068898 | 6.8147e-05 | 100 | 1 | 17.3 | none | none |
| sf_hot_low_rhigh | 12.46 | 5.3733 | 0.33477 | 0.054637 | 1.4128e-05 | 100 | 1 | 6.3782 | none | none |
| sf_hot_low_rlow | 18.307 | 7.9112 | 0.31493 | 0.064736 | 5.682e-05 | 100 | 1 | 4.3296 | none | corner_spread |
| sf_hot_high_rhigh | 12.547 | 5.3797 | 0.33477 | 0.054637 | 1.2758e-05 | 100 | 1 | 13.513 | none | none |
| sf_hot_high_rlow | 18.402 | 7.9201 | 0.31493 | 0.064736 | 8.186e-06 | 100 | 1 | 9.1744 | none | corner_spread |
| fs_cold_low_rhigh | 7.914 | 3.3935 | 0.4351 | 0.076598 | 6.837e-06 | 100 | 1 | 12.865 | none | corner_spread |
| fs_cold_low_rlow | 11.557 | 4.9729 | 0.39054 | 0.05739 | 1.6379e-05 | 100 | 1 | 8.776 | none | none |
| fs_cold_high_rhigh | 8.0382 | 3.3988 | 0.4351 | 0.076598 | 8.1668e-06 | 100 | 1 | 29.911 | none | corner_spread |
| fs_cold_high_rlow | 11.686 | 4.9799 | 0.39054 | 0.05739 | 7.9531e-05 | 100 | 1 | 20.409 | none | none |
| fs_hot_low_rhigh | 12.482 | 5.3747 | 0.27909 | 0.050857 | 1.5853e-05 | 100 | 1 | 8.0807 | none | none |
| fs_hot_low_rlow | 18.34 | 7.9169 | 0.26497 | 0.073364 | 3.3007e-05 | 100 | 1 | 5.484 | none | corner_spread |
| fs_hot_high_rhigh | 12.576 | 5.3801 | 0.27909 | 0.050857 | 3.2494e-05 | 100 | 1 | 15.827 | none | none |
| fs_hot_high_rlow | 18.44 | 7.9244 | 0.26497 | 0.073364 | 5.5347e-05 | 100 | 1 | 10.735 | none | corner_spread |

The worst figure of each row over the 40 crossings, from the same run:

| row | worst | crossing | limit |
|---|---|---|---|
| line_regulation | 0.55606 %/V | sf_cold_low_rhigh (and sf_cold_high_rhigh, same run) | at most 3 %/V |
| compliance | 0.1062 % | ff_cold_low_rhigh (and ff_cold_high_rhigh, same run) | at most 2 % |
| startup | 0.00014381 % | tt_cold_low_rhigh | at most 10 % |
| no_zero_state | 100 % | all 40 crossings | at least 90 % |
| supply_current | 18.591 uA | ss_hot_high_rlow | at most 35 uA |
| corner_spread (stretch) | 3.3619 and 8.0044 uA | ff_cold_low_rhigh and ss_hot_high_rlow | 3.75 to 6.25 uA |
| anchor ratio | 0.99995 | tt_hot_low_rlow | 0.5 to 2 |
| release margin, lowest | 4.0806 % | ss_hot_low_rlow | at least 1.2 % (reported) |
| release margin, highest | 31.379 % | ff_cold_high_rhigh | at most 50 % (reported) |

Every crossing lies between the 1.2 % floor and the 50 % ceiling, so the script named none. The margin
rises with the supply and with R, and falls with temperature. At ff, -40 C and high passives, for
example, it goes from 12.784 % at 1.62 V to 31.379 % at 1.98 V. The five highest margins are the five
processes at -40 C, 1.98 V and high passives (24.396 to 31.379 %), and the five lowest are the five
processes at 110 C, 1.62 V and low passives (4.0806 to 5.7661 %).

The anchor ratio reads 1 at 37 crossings. The other three are 0.99995 at tt_hot_low_rlow and 0.99999
at ss_hot_low_rhigh and ss_hot_low_rlow. On the 12 x 2/4 um rails, in the 2026-12-25 run and in the
first run of 2026-12-26, ff_cold_low_rlow read 0.99984, and it reads 1 on the new rails. That value was
traced in side runs on 2026-12-25, in copies of build/crossings/current/ff_cold_low_rlow/ with every
node printed. The deck with `.option reltol=1e-6 abstol=1e-15 vntol=1e-9`, or without the nodeset, gave
4.92212 uA a sink, which is the anchor, against that run's 4.92291 uA. Between the run's deck and the
one without the nodeset, nbias, pbias, vpc and x (4.6 mV) agreed to ten digits, and only the branch
that feeds the sinks' reference moved (iref, and the p-mirror's node xpmir.d2_2 at 1.4796 against
1.4794 V). So 0.99984 was the tolerance of the operating point and not a second state. No side runs
were made for the other three.

## Where the block misses

In the run on the 20 x 2/8 um rails no crossing missed a gating row, and no run failed.

The stretch row corner_spread (each sink within 3.75 to 6.25 uA) was missed at 20 of the 40
crossings, in two groups:

| group | crossings | iout_ua |
|---|---|---|
| cold, passives high | all 10 | 3.3619 (ff_cold_low_rhigh) to 3.4286 (ss_cold_high_rhigh) |
| hot, passives low | all 10 | 7.8358 (ff_hot_low_rlow) to 8.0044 (ss_hot_high_rlow) |

This is how a constant-gm loop behaves. It holds gm at 1 / R, so the current rises as R and the
mobility fall, which puts the smallest current at -40 C with high R and the largest at 110 C with low
R. Within each group the process and the supply together move the current by about 2 %. The supply
current follows the sinks, from 7.8362 uA at ff_cold_low_rhigh to 18.591 uA at ss_hot_high_rlow.

## Changes from the earlier runs

Later on 2026-12-26 the sink rails went from 12 x 2/4 um to 20 fingers of 2/8 um, chosen on 300-sample
Monte Carlo runs (docs/sizing.md, Sigma against 300 samples). MWS became 2 x 0.5/8 um and R
1.41 x 15.58 um, and the benches did not change. Against the 12 x 2/4 um run of the same day, the
zero-state figure and both missed columns are the same at every crossing. The other columns moved:

| column | crossings changed | largest move, 12 x 2/4 um to 20 x 2/8 um |
|---|---|---|
| idd_ua | 40, 36 down and 4 up | 18.552 to 18.501 at ss_hot_low_rlow (and 18.642 to 18.591 at ss_hot_high_rlow) |
| iout_ua | 40, 36 down and 4 up | 8.0273 to 8.0044 at ss_hot_high_rlow |
| line %/V | 40, all down | 0.64328 to 0.53377 at ff_cold_low_rhigh and ff_cold_high_rhigh |
| compliance % | 40, all down | 0.16558 to 0.1062 at ff_cold_low_rhigh and ff_cold_high_rhigh |
| startup % | 40, 20 down and 20 up | 2.5888e-05 to 0.00014381 at tt_cold_low_rhigh |
| anchor ratio | 2, both up | 0.99984 to 1 at ff_cold_low_rlow |
| release % | 40, all up | 23.966 to 24.396 at ss_cold_high_rhigh |

Line regulation and compliance fell at every crossing, as expected of the new rails. MWS follows the
rail's W/L, so the rails' lower W/L (5 against 6) raises vcas, and vcas is also the gate of the core
cascode M2c, which gives M2 and the rails more VDS. The line figure fell by 8.5 to 17 % of its value at
-40 C and by 2.8 to 12 % at 110 C. The compliance figure fell by 32 to 39 % everywhere except at 110 C
with low passives, where the fall ranges from 29 % at ff to 1.3 % at ss (0.091344 to 0.0902 %). The
worst of both columns stayed at the same crossings. The sink and supply currents fell by at most
0.29 %, most at 110 C with low passives, and rose by at most 0.072 % at ff and sf with -40 C and high
passives. The release margin rose by 1.3 to 3.5 % of its value, with its lowest and highest still at
ss_hot_low_rlow and ff_cold_high_rhigh. The start-up figure stayed in the same range (4.6777e-06 to
0.00014381 % against 6.4204e-06 to 0.00015627 %), and its worst moved to tt_cold_low_rhigh.

Earlier on 2026-12-26 two testbenches changed and the sizing did not. The start-up bench now runs the
forced start and the forced-down ramp in one transient, with Gear integration and a 1 us print step, so
the ramp no longer starts from an operating point of its own, where the resistor model's second root
could be reached. The compliance bench holds each output at 0.9 V for 10 us before its ramp, prints
every 4 us and takes its 0.9 V reference at 10 us. docs/bias_benches.md describes both benches.

Against the 2026-12-25 run, the 12 x 2/4 um run of 2026-12-26 kept idd_ua, iout_ua, the line figure,
the anchor ratio and both missed columns the same at every crossing. The other four columns moved:

| column | crossings changed | largest move, 2026-12-25 to the 12 x 2/4 um run of 2026-12-26 |
|---|---|---|
| compliance % | 40, all down | 0.15461 to 0.073282 at ss_hot_low_rhigh and ss_hot_high_rhigh |
| startup % | 40, 35 down and 5 up | 0.046486 to 3.0085e-05 at sf_cold_low_rlow |
| zero state % | 11, all up | 99.996 to 100 at ss_cold_low_rhigh |
| release % | 39 | 18.684 to 18.557 at tt_cold_high_rlow |

The compliance figure fell to less than half at ss_hot with high passives, by 7.6 % at tt_hot with low
passives (0.09021 to 0.083325 %) and by 3.3 % at ss_hot with low passives (0.094424 to 0.091344 %).
Everywhere else it moved by at most 0.86 % of its value. The old ss_hot figure with high passives was
the kick in the first microsecond after the operating point, which the 10 us hold now keeps out of the
figure. The worst compliance figure stayed at ff_cold_low_rhigh, 0.16562 % before and 0.16558 % after.

The start-up figure fell most where it was largest. The 11 figures of 0.001 % or more in the old table
(0.0012088 to 0.046486 %, all at 1.62 V) became 6.4204e-06 to 0.00012727 %, which fits the ringing
of the trapezoidal rule that Gear integration removes. Five small figures rose, and the highest of them
(0.0001316 to 0.00015627 % at ff_cold_high_rhigh) became the worst of the column. The zero-state
figure read 100 % at every crossing, to the table's five digits, where 11 crossings read 99.996 to
99.999 % before. The release margin moved by at most 1.3 % of its value (9.5809 to 9.4576 % at
sf_cold_low_rhigh), and its lowest and highest stayed at ss_hot_low_rlow and ff_cold_high_rhigh.

Before that, a run of `make crossings` on 2026-12-25 had MSU2 at 1 x 1.335/4 um, a sixth of M1's W/L.
It failed at tt_cold_high_rlow, where the current bench's operating point landed with the start-up
half on (x at 0.752 V, 2.173 uA a sink) while the forced start settled at 4.987 uA, a ratio of 2.29. A
transient from that point, run the same day, kept swinging between 1.1 and 8.4 uA for 2 ms with the
start-up turning on and off every few microseconds. The same run put the release margin over the 50 %
ceiling at the five cold, 1.98 V, high-passive crossings (52.552 % at sf to 70.043 % at fs).

MSU2 is now 1 x 2.665/4 um, a third of M1's W/L (sizing/bias.toml, regenerated on 2026-12-25). It
outpulls MSU1 at about half the M1 current it needed before, so the start-up lets go at about half its
old share of I_final. Between the two runs every crossing's release margin fell to 42 to 49 % of its
old value, and the highest became 30.944 %. At tt_cold_high_rlow the current bench then landed on the
running state (4.9866 uA, ratio 1), and a copy of its folder with x printed gave 10.6 mV. A side run
on 2026-12-25 seeded that copy's operating point at the old half-on state (nbias 0.639 V, pbias
0.818 V, x 0.752 V, vpc 0.404 V, read from the previous run's deck), and it still converged to
4.98657 uA with x at 10.6 mV. That shows the bench no longer finds the half-on state from there, but
it does not prove that no such state exists at any crossing. No transient from the half-on state was
run on 2026-12-25 with this sizing.

Apart from the start-up figures, the 2026-12-25 table moved very little against the failed run. Away
from tt_cold_high_rlow, idd_ua and iout_ua moved by at most 0.017 %, the line figure by at most 0.24 %
(22 crossings) and the compliance figure by at most 0.28 % (8 crossings). The zero-state figure moved
by a few thousandths of a percent at eight crossings. The worst of line_regulation, compliance and
supply_current is the same value at the same crossing as before.

An even earlier run on 2026-12-25, on the first trial size of MSU2 (1 x 1.33/4 um) and before the
bench's nbias check was added, failed the same way at sf_cold_high_rlow (1.896 uA against an anchor
of 4.983 uA, ratio 2.63). In that run sf_cold_high_rhigh landed in the same wrong state with a ratio
of 1.79, which the window lets pass. Note that the window is wide enough to let a wrong operating
point through, so a ratio away from 1 in the table should be read as a failure of one of the two
benches even when the run passes.
