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
state the ratio is 1 to within 0.01 %, so any other value points at one of the two benches.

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

From `CARGO_HOME=/work/main/.cargo-home taskset -c 0,1 make crossings`, run on 2026-12-25 on the
schematic that `make bias-cell` writes from sizing/bias.toml, with MSU2 at 1 x 1.335/4 um. The script
ran with its default of two jobs. All 120 runs finished, and the 40 crossings came out as follows:

| outcome | crossings |
|---|---|
| every gating row met | 39 |
| failed run (anchor outside the window) | 1 (tt_cold_high_rlow) |

So the run did not pass. The run took 192 s of wall time while other ngspice jobs shared the machine,
and the longest single run was start-up at ff_cold_high_rlow (7.7 s). The self-test (`python3
tests/crossings.py --self-test`) passed its 9 cases on the same day.

Each column gives the worst of the four outputs. The iout_ua column gives the sink furthest from
5 uA, the anchor column the ratio furthest from 1, and the line and compliance columns are the 1.8 V
runs. At tt_cold_high_rlow the current figures are those of the wrong state described below.

| crossing | idd_ua | iout_ua | line %/V | compliance % | startup % | zero state % | anchor ratio | release % | missed | stretch missed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold_low_rhigh | 7.9019 | 3.394 | 0.5672 | 0.13429 | 0.0023067 | 100 | 1 | 24.334 | none | corner_spread |
| tt_cold_low_rlow | 11.555 | 4.9778 | 0.48724 | 0.10143 | 0.010322 | 100 | 1 | 16.592 | none | none |
| tt_cold_high_rhigh | 8.0234 | 3.4009 | 0.5672 | 0.13429 | 0.00014165 | 100 | 1 | 60.747 | none | corner_spread |
| tt_cold_high_rlow | 6.2074 | 2.173 | 0.48724 | 0.10143 | 0.00028867 | 100 | - | 41.454 | startup failed: anchor outside the window: out1 settled at 4.987 uA after the forced start, 2.29 times the 2.173 uA expected without mismatch (window 0.5 to 2) | corner_spread |
| tt_hot_low_rhigh | 12.491 | 5.3836 | 0.33439 | 0.083254 | 1.8364e-05 | 100 | 1 | 16.004 | none | none |
| tt_hot_low_rlow | 18.367 | 7.9339 | 0.3038 | 0.090211 | 0.0010458 | 100 | 0.99995 | 10.84 | none | corner_spread |
| tt_hot_high_rhigh | 12.583 | 5.3901 | 0.33439 | 0.083254 | 0.00043291 | 100 | 1 | 32.652 | none | none |
| tt_hot_high_rlow | 18.464 | 7.9421 | 0.3038 | 0.090211 | 0.00013984 | 100 | 1 | 22.148 | none | corner_spread |
| ss_cold_low_rhigh | 7.9728 | 3.4273 | 0.51041 | 0.11048 | 0.055675 | 100 | 1 | 22.709 | none | corner_spread |
| ss_cold_low_rlow | 11.681 | 5.0349 | 0.44653 | 0.084838 | 9.1079e-05 | 100 | 1 | 15.524 | none | none |
| ss_cold_high_rhigh | 8.0839 | 3.4336 | 0.51041 | 0.11048 | 1.8573e-05 | 99.999 | 1 | 56.691 | none | corner_spread |
| ss_cold_high_rlow | 11.797 | 5.043 | 0.44653 | 0.084838 | 0.00028671 | 99.999 | 1 | 38.603 | none | none |
| ss_hot_low_rhigh | 12.586 | 5.4292 | 0.3276 | 0.15505 | 0.00034118 | 100 | 0.99998 | 14.042 | none | none |
| ss_hot_low_rlow | 18.552 | 8.0185 | 0.30418 | 0.094424 | 0.001328 | 100 | 0.99999 | 9.506 | none | corner_spread |
| ss_hot_high_rhigh | 12.669 | 5.4355 | 0.3276 | 0.15505 | 0.00018737 | 99.999 | 1 | 29.258 | none | none |
| ss_hot_high_rlow | 18.642 | 8.0273 | 0.30418 | 0.094424 | 0.00018585 | 99.999 | 1 | 19.757 | none | corner_spread |
| ff_cold_low_rhigh | 7.8306 | 3.3604 | 0.64328 | 0.16562 | 0.022698 | 100 | 1 | 26.117 | none | corner_spread |
| ff_cold_low_rlow | 11.433 | 4.9221 | 0.54096 | 0.1234 | 0.00011945 | 100 | 1 | 17.789 | none | none |
| ff_cold_high_rhigh | 7.965 | 3.3682 | 0.64328 | 0.16562 | 0.00020087 | 99.999 | 1 | 65.48 | none | corner_spread |
| ff_cold_high_rlow | 11.572 | 4.9317 | 0.54096 | 0.1234 | 0.00012849 | 100 | 1 | 44.699 | none | none |
| ff_hot_low_rhigh | 12.399 | 5.3395 | 0.35117 | 0.095083 | 1.5956e-05 | 100 | 1 | 17.912 | none | none |
| ff_hot_low_rlow | 18.19 | 7.8528 | 0.31176 | 0.086653 | 0.00046455 | 100 | 1 | 12.167 | none | corner_spread |
| ff_hot_high_rhigh | 12.5 | 5.3463 | 0.35117 | 0.095083 | 3.2959e-05 | 100 | 1 | 35.942 | none | none |
| ff_hot_high_rlow | 18.297 | 7.8617 | 0.31176 | 0.086653 | 4.0381e-05 | 100 | 1 | 24.492 | none | corner_spread |
| sf_cold_low_rhigh | 7.8795 | 3.3893 | 0.66502 | 0.15356 | 0.027799 | 100 | 1 | 19.593 | none | corner_spread |
| sf_cold_low_rlow | 11.533 | 4.9732 | 0.5597 | 0.11278 | 0.0024192 | 100 | 1 | 13.468 | none | none |
| sf_cold_high_rhigh | 7.9973 | 3.3974 | 0.66502 | 0.15356 | 0.00033055 | 100 | 1 | 52.552 | none | corner_spread |
| sf_cold_high_rlow | 11.656 | 4.9832 | 0.5597 | 0.11278 | 0.0006188 | 100 | 1 | 35.855 | none | none |
| sf_hot_low_rhigh | 12.475 | 5.3813 | 0.37242 | 0.088579 | 0.010917 | 100 | 1 | 13.422 | none | none |
| sf_hot_low_rlow | 18.347 | 7.9297 | 0.33428 | 0.085558 | 0.00011002 | 100 | 1 | 9.0975 | none | corner_spread |
| sf_hot_high_rhigh | 12.565 | 5.3885 | 0.37242 | 0.088579 | 5.5928e-05 | 100 | 1 | 28.67 | none | none |
| sf_hot_high_rlow | 18.443 | 7.9392 | 0.33428 | 0.085558 | 0.00012802 | 100 | 1 | 19.447 | none | corner_spread |
| fs_cold_low_rhigh | 7.9224 | 3.3977 | 0.49316 | 0.11909 | 0.0016573 | 100 | 1 | 29.732 | none | corner_spread |
| fs_cold_low_rlow | 11.577 | 4.9822 | 0.43195 | 0.092227 | 0.007543 | 100 | 1 | 20.272 | none | none |
| fs_cold_high_rhigh | 8.0482 | 3.4037 | 0.49316 | 0.11909 | 0.00061241 | 100 | 1 | 70.043 | none | corner_spread |
| fs_cold_high_rlow | 11.708 | 4.9899 | 0.43195 | 0.092227 | 0.00024109 | 99.999 | 1 | 48.254 | none | none |
| fs_hot_low_rhigh | 12.507 | 5.3862 | 0.30239 | 0.079339 | 0.00023828 | 100 | 1 | 18.874 | none | none |
| fs_hot_low_rlow | 18.387 | 7.9384 | 0.27824 | 0.086645 | 0.00031613 | 100 | 1 | 12.798 | none | corner_spread |
| fs_hot_high_rhigh | 12.602 | 5.3921 | 0.30239 | 0.079339 | 2.6006e-05 | 100 | 1 | 37.001 | none | none |
| fs_hot_high_rlow | 18.489 | 7.9464 | 0.27824 | 0.086645 | 5.794e-05 | 100 | 1 | 25.078 | none | corner_spread |

The worst figure of each row over the 40 crossings, from the same run:

| row | worst | crossing | limit |
|---|---|---|---|
| line_regulation | 0.66502 %/V | sf_cold_low_rhigh (and sf_cold_high_rhigh, same run) | at most 3 %/V |
| compliance | 0.16562 % | ff_cold_low_rhigh (and ff_cold_high_rhigh, same run) | at most 2 % |
| startup | 0.055675 % | ss_cold_low_rhigh | at most 10 % |
| no_zero_state | 99.999 % | ss_cold_high_rhigh (and others at 99.999 %) | at least 90 % |
| supply_current | 18.642 uA | ss_hot_high_rlow | at most 35 uA |
| anchor ratio | 2.29 | tt_cold_high_rlow (failed) | 0.5 to 2 |
| anchor ratio, other 39 | 0.99995 to 1 | tt_hot_low_rlow (lowest) | 0.5 to 2 |
| release margin, lowest | 9.0975 % | sf_hot_low_rlow | at least 1.2 % (reported) |
| release margin, highest | 70.043 % | fs_cold_high_rhigh | at most 50 % (reported) |

No crossing is under the 1.2 % floor. Five crossings are over the 50 % ceiling, all cold, at 1.98 V and
with high passives:

| crossing | release margin |
|---|---|
| fs_cold_high_rhigh | 70.043 % |
| ff_cold_high_rhigh | 65.48 % |
| tt_cold_high_rhigh | 60.747 % |
| ss_cold_high_rhigh | 56.691 % |
| sf_cold_high_rhigh | 52.552 % |

The margin rises with the supply and with R, and falls with temperature. For example, at fs, -40 C and
high passives it goes from 29.732 % at 1.62 V to 70.043 % at 1.98 V. The lowest margins are at 110 C,
1.62 V and low passives (9.0975 % at sf, 9.506 % at ss).

## Where the block misses

### tt_cold_high_rlow

At tt, -40 C, 1.98 V and low passives the current bench's operating point lands at 2.173 uA a sink and
6.2074 uA of supply, while the forced start settles at 4.987 uA. The ratio of 2.29 is outside the
window, so the start-up run fails and the crossing with it. The sinks in this state do not depend on
R, and x sits at 0.752 V, about three quarters of VDD/2, so the start-up is partly on and holds the
loop at about 44 % of its current. The release margin at this crossing is 41.454 %, just below that.

This is an unstable equilibrium of the loop, not a settled state. We started a transient from it (the
run's own run.sp from build/crossings/current/tt_cold_high_rlow/, with `tran 50n 2m 0 50n` added after
the op, run on 2026-12-25), and the block did not return to 4.987 uA. For the whole 2 ms the sinks
swung between 1.1 and 8.4 uA and x between 0 and 1.03 V, with the start-up turning on and off every
few microseconds. Row 4's ramp and the release from zero reach the running state at this crossing
(0.00028867 % and 100 %), so the oscillation is only entered from this operating point in the runs we
made. The figures of the current bench at this crossing are not those of the running block, and the
miss has to be closed in the start-up's sizing or in the current bench, neither of which this script
touches.

An earlier run of the same command on 2026-12-25, on the committed trial size of MSU2 (1 x 1.33/4 um)
and before the bench's nbias check was added, failed in the same way at sf_cold_high_rlow (1.896 uA
against an anchor of 4.983 uA, ratio 2.63). In that run sf_cold_high_rhigh landed in the same wrong
state (1.896 uA against 3.397 uA) with a ratio of 1.79, which the window lets pass. Note that the
window is wide enough to miss a wrong operating point at a crossing, so a ratio away from 1 in the table
should be read as a failure of one of the two benches even when the run passes. That run also printed
a release margin of 0 at sf_hot_low_rhigh. A rerun of that folder with nbias and x written out showed
the forced-down sweep jumping to nbias at 2.76 V with VDD at 1.62 V, after which x stayed low, so that
0 is not a figure of the block. With MSU2 at 1.335 um the same sweep gives 13.422 %.

### Stretch row

The stretch row corner_spread (each sink within 3.75 to 6.25 uA) was missed at 21 of the 40
crossings. One of them is tt_cold_high_rlow, from the wrong state above. The other 20 fall in two
groups:

| group | crossings | iout_ua |
|---|---|---|
| cold, passives high | all 10 | 3.3604 (ff_cold_low_rhigh) to 3.4336 (ss_cold_high_rhigh) |
| hot, passives low | all 10 | 7.8528 (ff_hot_low_rlow) to 8.0273 (ss_hot_high_rlow) |

This is how a constant-gm loop behaves. It holds gm at 1 / R, so the current rises as R and the
mobility fall, which puts the smallest current at -40 C with high R and the largest at 110 C with low
R. Within each group the process and the supply together move the current by about 2 %.
The supply current follows the sinks, from 7.8306 uA at ff_cold_low_rhigh to 18.642 uA at
ss_hot_high_rlow.
