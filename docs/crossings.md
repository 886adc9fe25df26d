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
tolerances. At ff_cold_low_rlow, for example, it leaves the sinks 0.016 % above the forced start (see
Results).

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

The figures below come from `taskset -c 3-6 python3 tests/crossings.py --jobs 4`, run on 2026-12-26
with that day's start-up and compliance benches, on the schematic that `make bias-cell` writes from
sizing/bias.toml. The sizing is the one of the 2026-12-25 run, with MSU2 at 1 x 2.665/4 um. All 120
runs finished, every crossing met every gating row, and the script exited with 0. With four jobs the
pass took 41 s of wall time, and the longest single run was compliance at fs_cold_rhigh_vdd_1.8
(3.4 s). The self-test was not re-run on 2026-12-26. Its last run, on 2026-12-25, passed its 9
cases.

Each column gives the worst of the four outputs. The iout_ua column gives the sink furthest from
5 uA, the anchor column the ratio furthest from 1, and the line and compliance columns are the 1.8 V
runs.

| crossing | idd_ua | iout_ua | line %/V | compliance % | startup % | zero state % | anchor ratio | release % | missed | stretch missed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold_low_rhigh | 7.9019 | 3.394 | 0.5672 | 0.13427 | 2.5888e-05 | 100 | 1 | 11.016 | none | corner_spread |
| tt_cold_low_rlow | 11.555 | 4.9778 | 0.48724 | 0.1014 | 1.9685e-05 | 100 | 1 | 7.4812 | none | none |
| tt_cold_high_rhigh | 8.0234 | 3.4009 | 0.5672 | 0.13427 | 1.7466e-05 | 100 | 1 | 27.237 | none | corner_spread |
| tt_cold_high_rlow | 11.682 | 4.9866 | 0.48724 | 0.1014 | 2.9637e-05 | 100 | 1 | 18.557 | none | none |
| tt_hot_low_rhigh | 12.491 | 5.3836 | 0.33397 | 0.083039 | 2.9225e-05 | 100 | 1 | 7.041 | none | none |
| tt_hot_low_rlow | 18.367 | 7.9339 | 0.30363 | 0.083325 | 9.076e-06 | 100 | 0.99995 | 4.772 | none | corner_spread |
| tt_hot_high_rhigh | 12.583 | 5.3901 | 0.33397 | 0.083039 | 1.705e-05 | 100 | 1 | 14.416 | none | none |
| tt_hot_high_rlow | 18.464 | 7.9421 | 0.30363 | 0.083325 | 2.7014e-05 | 100 | 1 | 9.7719 | none | corner_spread |
| ss_cold_low_rhigh | 7.9728 | 3.4273 | 0.51041 | 0.11045 | 0.00012727 | 100 | 1 | 9.6462 | none | corner_spread |
| ss_cold_low_rlow | 11.681 | 5.0349 | 0.44653 | 0.084799 | 4.3814e-05 | 100 | 1 | 6.5618 | none | none |
| ss_cold_high_rhigh | 8.0839 | 3.4336 | 0.51041 | 0.11045 | 1.0341e-05 | 100 | 1 | 23.966 | none | corner_spread |
| ss_cold_high_rlow | 11.797 | 5.043 | 0.44653 | 0.084799 | 2.0638e-05 | 100 | 1 | 16.321 | none | none |
| ss_hot_low_rhigh | 12.586 | 5.4292 | 0.32739 | 0.073282 | 4.6699e-05 | 100 | 0.99998 | 5.8651 | none | none |
| ss_hot_low_rlow | 18.552 | 8.0185 | 0.30407 | 0.091344 | 2.7212e-05 | 100 | 0.99999 | 3.966 | none | corner_spread |
| ss_hot_high_rhigh | 12.669 | 5.4355 | 0.32739 | 0.073282 | 7.304e-06 | 100 | 1 | 12.268 | none | none |
| ss_hot_high_rlow | 18.642 | 8.0273 | 0.30407 | 0.091344 | 7.5771e-06 | 100 | 1 | 8.2863 | none | corner_spread |
| ff_cold_low_rhigh | 7.8306 | 3.3604 | 0.64328 | 0.16558 | 8.3374e-05 | 100 | 1 | 12.486 | none | corner_spread |
| ff_cold_low_rlow | 11.434 | 4.9229 | 0.54096 | 0.12335 | 6.4204e-06 | 100 | 0.99984 | 8.5213 | none | none |
| ff_cold_high_rhigh | 7.965 | 3.3682 | 0.64328 | 0.16558 | 0.00015627 | 100 | 1 | 30.974 | none | corner_spread |
| ff_cold_high_rlow | 11.572 | 4.9317 | 0.54096 | 0.12335 | 8.5089e-05 | 100 | 1 | 21.157 | none | none |
| ff_hot_low_rhigh | 12.399 | 5.3395 | 0.35045 | 0.094779 | 9.2591e-05 | 100 | 1 | 8.2978 | none | none |
| ff_hot_low_rlow | 18.19 | 7.8528 | 0.31144 | 0.086203 | 3.7941e-05 | 100 | 1 | 5.635 | none | corner_spread |
| ff_hot_high_rhigh | 12.5 | 5.3463 | 0.35045 | 0.094779 | 7.6255e-05 | 100 | 1 | 16.693 | none | none |
| ff_hot_high_rlow | 18.297 | 7.8616 | 0.31144 | 0.086203 | 3.6247e-05 | 100 | 1 | 11.34 | none | corner_spread |
| sf_cold_low_rhigh | 7.8795 | 3.3893 | 0.66502 | 0.15353 | 6.2129e-05 | 100 | 1 | 9.4576 | none | corner_spread |
| sf_cold_low_rlow | 11.533 | 4.9732 | 0.55975 | 0.11274 | 3.0085e-05 | 100 | 1 | 6.4388 | none | none |
| sf_cold_high_rhigh | 7.9974 | 3.3974 | 0.66502 | 0.15353 | 8.8087e-05 | 100 | 1 | 24.941 | none | corner_spread |
| sf_cold_high_rlow | 11.656 | 4.9832 | 0.55975 | 0.11274 | 2.6635e-05 | 100 | 1 | 16.992 | none | none |
| sf_hot_low_rhigh | 12.475 | 5.3813 | 0.37154 | 0.088322 | 9.8447e-05 | 100 | 1 | 6.1982 | none | none |
| sf_hot_low_rlow | 18.347 | 7.9297 | 0.33389 | 0.08487 | 5.2721e-05 | 100 | 1 | 4.1989 | none | corner_spread |
| sf_hot_high_rhigh | 12.565 | 5.3885 | 0.37154 | 0.088322 | 3.8001e-05 | 100 | 1 | 13.27 | none | none |
| sf_hot_high_rlow | 18.443 | 7.9392 | 0.33389 | 0.08487 | 2.2258e-05 | 100 | 1 | 8.9961 | none | corner_spread |
| fs_cold_low_rhigh | 7.9224 | 3.3977 | 0.49316 | 0.11905 | 1.4828e-05 | 100 | 1 | 12.591 | none | corner_spread |
| fs_cold_low_rlow | 11.577 | 4.9822 | 0.43195 | 0.092193 | 3.1839e-05 | 100 | 1 | 8.5808 | none | none |
| fs_cold_high_rhigh | 8.0482 | 3.4037 | 0.49316 | 0.11905 | 9.8817e-05 | 100 | 1 | 29.494 | none | corner_spread |
| fs_cold_high_rlow | 11.708 | 4.9899 | 0.43195 | 0.092193 | 5.0057e-05 | 100 | 1 | 20.11 | none | none |
| fs_hot_low_rhigh | 12.507 | 5.3862 | 0.30224 | 0.07866 | 6.9178e-05 | 100 | 1 | 7.9321 | none | none |
| fs_hot_low_rlow | 18.387 | 7.9384 | 0.27817 | 0.085908 | 1.3176e-05 | 100 | 1 | 5.371 | none | corner_spread |
| fs_hot_high_rhigh | 12.602 | 5.3921 | 0.30224 | 0.07866 | 4.0401e-05 | 100 | 1 | 15.589 | none | none |
| fs_hot_high_rlow | 18.489 | 7.9464 | 0.27817 | 0.085908 | 6.6216e-05 | 100 | 1 | 10.557 | none | corner_spread |

The worst figure of each row over the 40 crossings, from the same run:

| row | worst | crossing | limit |
|---|---|---|---|
| line_regulation | 0.66502 %/V | sf_cold_low_rhigh (and sf_cold_high_rhigh, same run) | at most 3 %/V |
| compliance | 0.16558 % | ff_cold_low_rhigh (and ff_cold_high_rhigh, same run) | at most 2 % |
| startup | 0.00015627 % | ff_cold_high_rhigh | at most 10 % |
| no_zero_state | 100 % | all 40 crossings | at least 90 % |
| supply_current | 18.642 uA | ss_hot_high_rlow | at most 35 uA |
| corner_spread (stretch) | 3.3604 and 8.0273 uA | ff_cold_low_rhigh and ss_hot_high_rlow | 3.75 to 6.25 uA |
| anchor ratio | 0.99984 | ff_cold_low_rlow | 0.5 to 2 |
| release margin, lowest | 3.966 % | ss_hot_low_rlow | at least 1.2 % (reported) |
| release margin, highest | 30.974 % | ff_cold_high_rhigh | at most 50 % (reported) |

Every crossing lies between the 1.2 % floor and the 50 % ceiling, so the script named none. The margin
rises with the supply and with R, and falls with temperature. At ff, -40 C and high passives, for
example, it goes from 12.486 % at 1.62 V to 30.974 % at 1.98 V. The five highest margins are the five
processes at -40 C, 1.98 V and high passives (23.966 to 30.974 %), and the five lowest are the five
processes at 110 C, 1.62 V and low passives (3.966 to 5.635 %).

The anchor ratio reads 1 at 36 crossings. The other four are 0.99984 at ff_cold_low_rlow, 0.99995 at
tt_hot_low_rlow, 0.99998 at ss_hot_low_rhigh and 0.99999 at ss_hot_low_rlow, the same values as in the
2026-12-25 run. The first of them was traced in side runs on 2026-12-25, in copies of
build/crossings/current/ff_cold_low_rlow/ with every node printed. The deck with `.option reltol=1e-6
abstol=1e-15 vntol=1e-9`, or without the nodeset, gave 4.92212 uA a sink, which is the anchor, against
that run's 4.92291 uA. Between the run's deck and the one without the nodeset, nbias, pbias, vpc and x
(4.6 mV) agreed to ten digits, and only the branch that feeds the sinks' reference moved (iref, and the
p-mirror's node xpmir.d2_2 at 1.4796 against 1.4794 V). So 0.99984 is the tolerance of the operating
point and not a second state. No side runs were made for the other three.

## Where the block misses

In the 2026-12-26 run no crossing missed a gating row, and no run failed.

The stretch row corner_spread (each sink within 3.75 to 6.25 uA) was missed at 20 of the 40
crossings, in two groups:

| group | crossings | iout_ua |
|---|---|---|
| cold, passives high | all 10 | 3.3604 (ff_cold_low_rhigh) to 3.4336 (ss_cold_high_rhigh) |
| hot, passives low | all 10 | 7.8528 (ff_hot_low_rlow) to 8.0273 (ss_hot_high_rlow) |

This is how a constant-gm loop behaves. It holds gm at 1 / R, so the current rises as R and the
mobility fall, which puts the smallest current at -40 C with high R and the largest at 110 C with low
R. Within each group the process and the supply together move the current by about 2 %. The supply
current follows the sinks, from 7.8306 uA at ff_cold_low_rhigh to 18.642 uA at ss_hot_high_rlow.

## Changes from the earlier runs

On 2026-12-26 two testbenches changed and the sizing did not. The start-up bench now runs the forced
start and the forced-down ramp in one transient, with Gear integration and a 1 us print step, so the
ramp no longer starts from an operating point of its own, where the resistor model's second root could
be reached. The compliance bench holds each output at 0.9 V for 10 us before its ramp, prints every
4 us and takes its 0.9 V reference at 10 us. docs/bias_benches.md describes both benches.

Against the 2026-12-25 run, idd_ua, iout_ua, the line figure, the anchor ratio and both missed columns
are the same at every crossing. The other four columns moved:

| column | crossings changed | largest move, 2026-12-25 to 2026-12-26 |
|---|---|---|
| compliance % | 40, all down | 0.15461 to 0.073282 at ss_hot_low_rhigh and ss_hot_high_rhigh |
| startup % | 40, 35 down and 5 up | 0.046486 to 3.0085e-05 at sf_cold_low_rlow |
| zero state % | 11, all up | 99.996 to 100 at ss_cold_low_rhigh |
| release % | 39 | 18.684 to 18.557 at tt_cold_high_rlow |

The compliance figure fell to less than half at ss_hot with high passives, by 7.6 % at tt_hot with low
passives (0.09021 to 0.083325 %) and by 3.3 % at ss_hot with low passives (0.094424 to 0.091344 %).
Everywhere else it moved by at most 0.86 % of its value. The old ss_hot figure with high passives was
the kick in the first microsecond after the operating point, which the 10 us hold now keeps out of the
figure. The worst compliance figure is still at ff_cold_low_rhigh, 0.16562 % before and 0.16558 % now.

The start-up figure fell most where it was largest. The 11 figures of 0.001 % or more in the old table
(0.0012088 to 0.046486 %, all at 1.62 V) are now 6.4204e-06 to 0.00012727 %, which fits the ringing
of the trapezoidal rule that Gear integration removes. Five small figures rose, and the highest of them
(0.0001316 to 0.00015627 % at ff_cold_high_rhigh) is now the worst of the column. The zero-state
figure reads 100 % at every crossing, to the table's five digits, where 11 crossings read 99.996 to
99.999 % before. The release margin moved by at most 1.3 % of its value (9.5809 to 9.4576 % at
sf_cold_low_rhigh), and its lowest and highest are still at ss_hot_low_rlow and ff_cold_high_rhigh.

Before that, a run of `make crossings` on 2026-12-25 had MSU2 at 1 x 1.335/4 um, a sixth of M1's W/L.
It failed at tt_cold_high_rlow, where the current bench's operating point landed with the start-up
half on (x at 0.752 V, 2.173 uA a sink) while the forced start settled at 4.987 uA, a ratio of 2.29. A
transient from that point, run the same day, kept swinging between 1.1 and 8.4 uA for 2 ms with the
start-up turning on and off every few microseconds. The same run put the release margin over the 50 %
ceiling at the five cold, 1.98 V, high-passive crossings (52.552 % at sf to 70.043 % at fs).

MSU2 is now 1 x 2.665/4 um, a third of M1's W/L (sizing/bias.toml, regenerated on 2026-12-25). It
outpulls MSU1 at about half the M1 current it needed before, so the start-up lets go at about half its
old share of I_final. Between the two runs every crossing's release margin fell to 42 to 49 % of its
old value, and the highest became 30.944 %. At tt_cold_high_rlow the current bench now lands on the
running state (4.9866 uA, ratio 1), and a copy of its folder with x printed gives 10.6 mV. A side run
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
