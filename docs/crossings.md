# Crossings of the bias block

The lock signs the bias block off at 14 corners, chosen where the loop should sit at its extremes.
To check that choice we also run the block at every crossing of the specification's ranges. A
crossing is one process (tt, ss, ff, sf or fs), one end of the supply range (1.62 or 1.98 V), one end
of the temperature range (-40 or 110 C) and one passives corner, with res and cap both high or both
low as the lock pairs them. That makes 5 x 2 x 2 x 2 = 40 crossings. tests/crossings.py runs the
current, supply, compliance and start-up testbenches on build/bias/bias.spice at each of them and
judges the rows of signoff/bias.limits.toml. It is not part of CI.

A crossing is named like the lock's corners, with the passives always given. For example
ss_hot_high_rlow is ss at 110 C and 1.98 V with res and cap low, and fs_cold_low_rhigh is fs at -40 C
and 1.62 V with res and cap high.

## Running it

    make crossings
    taskset -c 0,1 python3 tests/crossings.py --jobs 2

`make crossings` writes the schematic first (`bias-cell`). `--jobs N` sets how many ngspice runs go at
once (default 2), and every run uses one ngspice thread. The script exits with 1 when a crossing misses
a row or a run fails, and with 0 only when every crossing meets every row.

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

## Results

From `taskset -c 0,1 python3 tests/crossings.py --jobs 2`, run on 2026-12-25 on the schematic that
`make bias-cell` writes. All 120 runs finished, and no crossing missed a row. The run took 202 s of
wall time while two other ngspice jobs shared those two cores. An earlier run of the same command,
with the same figures, took 97 s. The longest single run was compliance at ff, -40 C and high passives
(9.4 s).

Each column gives the worst of the four outputs. The iout_ua column gives the sink furthest from
5 uA, and the line and compliance columns are the 1.8 V runs.

| crossing | idd_ua | iout_ua | line %/V | compliance % | startup % | zero state % | missed | stretch missed |
|---|---|---|---|---|---|---|---|---|
| tt_cold_low_rhigh | 7.9019 | 3.394 | 0.5672 | 0.13429 | 0.013452 | 99.999 | none | corner_spread |
| tt_cold_low_rlow | 11.555 | 4.9778 | 0.48724 | 0.10143 | 0.007652 | 100 | none | none |
| tt_cold_high_rhigh | 8.0234 | 3.4009 | 0.5672 | 0.13429 | 7.3166e-05 | 99.999 | none | corner_spread |
| tt_cold_high_rlow | 11.682 | 4.9866 | 0.48724 | 0.10143 | 7.8983e-05 | 99.995 | none | none |
| tt_hot_low_rhigh | 12.491 | 5.3836 | 0.33387 | 0.083254 | 7.8816e-05 | 100 | none | none |
| tt_hot_low_rlow | 18.367 | 7.9339 | 0.30356 | 0.090211 | 0.0053754 | 99.995 | none | corner_spread |
| tt_hot_high_rhigh | 12.583 | 5.3901 | 0.33387 | 0.083254 | 0.00012852 | 100 | none | none |
| tt_hot_high_rlow | 18.464 | 7.9421 | 0.30356 | 0.090211 | 2.1794e-05 | 100 | none | corner_spread |
| ss_cold_low_rhigh | 7.9728 | 3.4273 | 0.51041 | 0.11048 | 0.016719 | 99.99 | none | corner_spread |
| ss_cold_low_rlow | 11.681 | 5.0349 | 0.44653 | 0.084838 | 0.00044038 | 99.999 | none | none |
| ss_cold_high_rhigh | 8.0839 | 3.4336 | 0.51041 | 0.11048 | 0.00022106 | 99.999 | none | corner_spread |
| ss_cold_high_rlow | 11.797 | 5.043 | 0.44653 | 0.084838 | 4.0579e-05 | 100 | none | none |
| ss_hot_low_rhigh | 12.586 | 5.4292 | 0.32724 | 0.1552 | 0.0047544 | 99.998 | none | none |
| ss_hot_low_rlow | 18.552 | 8.0185 | 0.30401 | 0.094425 | 0.0023361 | 99.999 | none | corner_spread |
| ss_hot_high_rhigh | 12.669 | 5.4355 | 0.32724 | 0.1552 | 8.7967e-05 | 100 | none | none |
| ss_hot_high_rlow | 18.642 | 8.0273 | 0.30401 | 0.094425 | 0.00059328 | 100 | none | corner_spread |
| ff_cold_low_rhigh | 7.8306 | 3.3604 | 0.64328 | 0.16562 | 0.014319 | 99.989 | none | corner_spread |
| ff_cold_low_rlow | 11.433 | 4.9221 | 0.54096 | 0.12339 | 0.00088409 | 100 | none | none |
| ff_cold_high_rhigh | 7.965 | 3.3682 | 0.64328 | 0.16562 | 0.00024018 | 100 | none | corner_spread |
| ff_cold_high_rlow | 11.572 | 4.9317 | 0.54096 | 0.12339 | 1.5431e-05 | 100 | none | none |
| ff_hot_low_rhigh | 12.399 | 5.3395 | 0.35013 | 0.094913 | 0.00012171 | 100 | none | none |
| ff_hot_low_rlow | 18.19 | 7.8528 | 0.31127 | 0.086641 | 9.0094e-05 | 100 | none | corner_spread |
| ff_hot_high_rhigh | 12.5 | 5.3463 | 0.35013 | 0.094913 | 0.00018379 | 99.999 | none | none |
| ff_hot_high_rlow | 18.297 | 7.8616 | 0.31127 | 0.086641 | 7.0087e-05 | 100 | none | corner_spread |
| sf_cold_low_rhigh | 7.8795 | 3.3893 | 0.66502 | 0.15356 | 0.034308 | 100 | none | corner_spread |
| sf_cold_low_rlow | 11.533 | 4.9732 | 0.55975 | 0.11278 | 0.011365 | 100 | none | none |
| sf_cold_high_rhigh | 7.9974 | 3.3974 | 0.66502 | 0.15356 | 4.6538e-05 | 99.999 | none | corner_spread |
| sf_cold_high_rlow | 11.656 | 4.9832 | 0.55975 | 0.11278 | 2.4118e-06 | 100 | none | none |
| sf_hot_low_rhigh | 12.475 | 5.3813 | 0.37113 | 0.08848 | 0.00020756 | 100 | none | none |
| sf_hot_low_rlow | 18.347 | 7.9297 | 0.33368 | 0.085401 | 0.000399 | 100 | none | corner_spread |
| sf_hot_high_rhigh | 12.565 | 5.3885 | 0.37113 | 0.08848 | 0.00014598 | 100 | none | none |
| sf_hot_high_rlow | 18.443 | 7.9392 | 0.33368 | 0.085401 | 0.00011417 | 100 | none | corner_spread |
| fs_cold_low_rhigh | 7.9224 | 3.3977 | 0.49316 | 0.11909 | 0.00010879 | 100 | none | corner_spread |
| fs_cold_low_rlow | 11.577 | 4.9822 | 0.43195 | 0.092227 | 0.0037478 | 100 | none | none |
| fs_cold_high_rhigh | 8.0482 | 3.4037 | 0.49316 | 0.11909 | 0.00025904 | 100 | none | corner_spread |
| fs_cold_high_rlow | 11.708 | 4.9899 | 0.43195 | 0.092227 | 1.7754e-06 | 99.999 | none | none |
| fs_hot_low_rhigh | 12.507 | 5.3862 | 0.30219 | 0.079086 | 0.00017398 | 100 | none | none |
| fs_hot_low_rlow | 18.387 | 7.9384 | 0.27813 | 0.086645 | 2.9454e-05 | 100 | none | corner_spread |
| fs_hot_high_rhigh | 12.602 | 5.3921 | 0.30219 | 0.079086 | 0.00012295 | 100 | none | none |
| fs_hot_high_rlow | 18.489 | 7.9464 | 0.27813 | 0.086645 | 2.8591e-05 | 100 | none | corner_spread |

The worst figure of each row over the 40 crossings, from the same run:

| row | worst | crossing | limit |
|---|---|---|---|
| line_regulation | 0.66502 %/V | sf_cold_low_rhigh (and sf_cold_high_rhigh, same run) | at most 3 %/V |
| compliance | 0.16562 % | ff_cold_low_rhigh (and ff_cold_high_rhigh, same run) | at most 2 % |
| startup | 0.034308 % | sf_cold_low_rhigh | at most 10 % |
| no_zero_state | 99.989 % | ff_cold_low_rhigh | at least 90 % |
| supply_current | 18.642 uA | ss_hot_high_rlow | at most 35 uA |

The worst line regulation and start-up figures come from sf with high passives, which is not a lock
corner because the lock's sf corners use nominal passives. Both are still far inside their limits.

## Where the block misses

No crossing stopped and no crossing missed a gating row in this run.

The stretch row corner_spread (each sink within 3.75 to 6.25 uA) was missed at 20 of the 40
crossings, in two groups:

| group | crossings | iout_ua |
|---|---|---|
| cold, passives high | all 10 | 3.3604 (ff_cold_low_rhigh) to 3.4336 (ss_cold_high_rhigh) |
| hot, passives low | all 10 | 7.8528 (ff_hot_low_rlow) to 8.0273 (ss_hot_high_rlow) |

This is how a constant-gm loop behaves. It holds gm at 1 / R, so the current rises as R and the
mobility fall, which puts the smallest current at -40 C with high R and the largest at 110 C with low
R. Within each group the process and the supply together move the current by about 2 %.
The supply current follows the sinks, from 7.8306 uA at ff_cold_low_rhigh to 18.642 uA at
ss_hot_high_rlow.
