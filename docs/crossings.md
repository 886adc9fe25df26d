# Crossings of the bias block

The lock signs the bias block off at 14 corners, chosen where the loop should sit at its extremes. To
check that choice we also run the block at every crossing of the specification's ranges. A crossing is
one process (tt, ss, ff, sf or fs), one end of the supply range (1.62 or 1.98 V), one end of the
temperature range (-40 or 110 C) and one passives corner, with res and cap both high or both low as
the lock pairs them. That makes 5 x 2 x 2 x 2 = 40 crossings.

The crossings run through `signoff sim` on the extracted block (build/bias/bias_merged.spice, the
netlist that signoff/bias.toml signs off), so they are simulated exactly as signoff simulates the
locked corners. signoff writes every deck header, model include and .spiceinit, and our script only
reads what it wrote. The run is not part of CI, but `make test` checks the configuration and the
table script.

A crossing is a corner named `x_PROCESS_TEMP_SUPPLY_rPASSIVES`. For example x_ss_hot_high_rlow is ss
at 110 C and 1.98 V with res and cap low, and x_fs_cold_low_rhigh is fs at -40 C and 1.62 V with res
and cap high. The prefix keeps the names apart from the locked corners, some of which (ss_cold_low_rlow,
ss_hot_high_rlow, ff_cold_low_rhigh and ff_hot_high_rhigh) would otherwise be taken twice.

## Running it

    make crossings JOBS=4
    taskset -c 4-7 make crossings JOBS=4

`make crossings` builds the extracted block (`make bias-cell`), checks that signoff/crossings.toml is
up to date, and then runs

    signoff sim signoff/crossings.toml current supply compliance startup --corner CORNERS --samples 0 --out build/crossings -j 4

where CORNERS is the 40 names with commas between them, as `python3 tests/crossings.py --corners`
prints them. The table script follows:

    python3 tests/crossings.py build/crossings

It writes build/crossings/table.md, prints the worst figure of each row with the number of crossings
that meet it, and lists every miss. It exits with 0 only when every crossing meets every gating row
and every run gave every value, and with 1 otherwise. signoff's own output is kept in
build/crossings/sim.txt, and each run's deck and log are in build/crossings/spec/BENCH/CORNER/.
Every run uses one ngspice thread and seed 1, as signoff sets them.

## The configuration

signoff/crossings.toml is generated, and must not be edited by hand:

    python3 tests/crossings.py --write-config
    python3 tests/crossings.py --check-config

The first command writes it and the second exits with 1 when the committed file differs from what the
first would write. The generator reads the locked corners of signoff/bias.limits.toml and takes the
ranges from them, and it refuses a crossing name that equals a locked corner's. The file contains:

| part | taken from |
|---|---|
| `include = "signoff/bias.limits.toml"` | every configuration of the project includes the locked limits |
| [library] and [[cell]] | signoff/bias.toml, copied, so the cell is the extracted block with `extracted = "build/bias/bias_merged.spice"` |
| benches current, supply, compliance and startup | signoff/bias.toml, copied, with the start-up bench's post script left out |
| 40 [[corner]] entries | the crossings, with the lock's supply and temperature values |

The start-up bench runs without tests/cases/startup_post.py, because that script holds the anchor to
the sizing's prediction at the corner, and a crossing has no prediction. The table script holds the
anchor to the current bench instead (see below). Any change to the locked corners or to the cell or
the four benches in signoff/bias.toml needs the file written again, and the check in `make test` fails
until it is.

## How a crossing is judged

The rows judged are the binding rows of signoff/bias.limits.toml that read the four benches, leaving
out Monte Carlo rows (they need samples) and rows held to named corners (they have no meaning at a
crossing). The limits are read from the lock each time the script starts.

| row | figure | limit | supply |
|---|---|---|---|
| line_regulation | supply.line_pct_per_v | at most 3 %/V | 1.8 V |
| compliance | compliance.dev_pct | at most 2 % | 1.8 V |
| startup | startup.err_20us_pct | at most 10 % | crossing |
| no_zero_state | startup.zero_state_pct | at least 90 % | crossing |
| supply_current | current.idd_ua | at most 35 uA | crossing |

line_regulation and compliance carry `at = {vdd = 1.8}`, and signoff runs such a row at that supply
with each corner's process, temperature and passives (`signoff help spec`). The supply and compliance
benches therefore run at 1.8 V at every crossing, and the low and high supply crossings of one process,
temperature and passives corner give the same figures. A full pass is 160 runs, 40 of each bench.

Every one of the four outputs must hold its row. The stretch row corner_spread (current.iout_ua, 3.75
to 6.25 uA) is judged and printed, but it gates nothing, as in signoff. Our own rows in
signoff/bias.toml are not in the configuration. sink_current_tt holds the design current at tt, 27 C
and 1.8 V only, and the release_margin rows are held to the start-up corners.

The script judges the values that signoff wrote to build/crossings/spec/values.csv. It also reads the
figure lines that our decks printed into each run's run.log and requires the number of lines each
deck prints (one idd_ua, four of every other figure, one release_margin_pct) and that the values agree
with values.csv. Each of the following fails the crossing, and none is ever a pass or a skip:

- values.csv is missing, has another header, or has a line with the wrong number of fields or a value
  that is not a finite number (this stops the script at once)
- values.csv holds one of our rows at a corner that is no crossing, which means it is another run
- a run folder or its run.log is missing
- a figure line is missing, repeated, unparsed or not finite
- signoff gave no value for a row at a crossing, which is how a run that signoff voided shows up
- values.csv and run.log disagree

### Anchor of the start-up bench

The start-up bench takes I_final from a forced start (pbias held at VSS for 2 us, then released, and
the sinks read at 30 us) and prints it as anchor_ua for each output. Row 4 is measured against it, so
a forced start that settled in the wrong state would pass row 4 against the wrong current. Under
signoff, tests/cases/startup_post.py holds each anchor within 0.5 to 2 times the sizing's predicted
sink current at the corner. At a crossing we hold it to the mean iout_ua of the current bench at the
same crossing instead, through the same `check` of startup_post.py. Without mismatch the four sinks
agree, so the mean is the current of each. An anchor outside the window is a miss of the crossing.
`python3 tests/crossings.py --self-test` runs eight cases of this check without a simulator.

When both benches find the running state the ratio is 1 to within about 0.01 %, so a ratio further off
points at one of the two benches even where the window lets it pass. The window is wide enough to let
a wrong operating point through (see Earlier runs).

### Release margin

The start-up bench also prints release_margin_pct, the summed output current at which the start-up's
sense node x passes VDD/2 while pbias is forced up from I_final, in % of I_final. Low values mean the
start-up lets go close to a stalled loop, and high values mean it turns on again while the loop is
still near its running current. Two limits are reported at every crossing, and neither gates:

| limit | value | source |
|---|---|---|
| floor | 1.2 % | our own row release_margin in signoff/bias.toml, read when the script starts |
| ceiling | 50 % | design rule for the start-up threshold |

The row is a Monte Carlo row held to the start-up corners, and the ceiling is not a row at all. The
script names every crossing past either limit, and a margin of 0 (the deck's value when x never
reached VDD/2 in the sweep) is named as a start-up that never turned on. A missing release_margin_pct
line still fails the crossing, like any other missing line.

## Results

The figures below come from one run on 2026-12-26, started at 13:41 UTC on cores 4 to 7:

    taskset -c 4-7 signoff sim signoff/crossings.toml current supply compliance startup --corner $(python3 tests/crossings.py --corners) --samples 0 --out build/crossings -j 4
    python3 tests/crossings.py build/crossings

The block was the one that `make bias-cell` had built at 13:02 the same day from the committed
sizing/bias.toml (sink rails of 20 fingers of 2/8 um, MSU2 1 x 2.665/4 um), with
build/bias/bias_merged.spice at sha256 c908ea0c...9742366a. signoff sim finished all 160 runs in 34 s
of wall time and exited with 0, no deck printed a note of a repeated transient, and the table script
exited with 0. Every crossing met every gating row. The same two commands as a make recipe, run again
at 13:44 UTC (33 s), wrote a values.csv and a table that were byte for byte the same.

| row | limit | worst | crossing | crossings met | missed |
|---|---|---|---|---|---|
| line_regulation | at most 3 %/V | 0.556043 %/V | x_sf_cold_low_rhigh (and x_sf_cold_high_rhigh, same 1.8 V figure) | 40 of 40 | 0 |
| compliance | at most 2 % | 0.112437 % | x_ff_cold_low_rhigh (and x_ff_cold_high_rhigh, same 1.8 V figure) | 40 of 40 | 0 |
| startup | at most 10 % | 0.000161343 % | x_tt_cold_high_rhigh | 40 of 40 | 0 |
| no_zero_state | at least 90 % | 99.9999 % | x_ff_hot_high_rhigh (and three more, 100 % elsewhere) | 40 of 40 | 0 |
| supply_current | at most 35 uA | 18.5963 uA | x_ss_hot_high_rlow | 40 of 40 | 0 |
| corner_spread (stretch) | 3.75 to 6.25 uA | 8.0066 uA | x_ss_hot_high_rlow | 20 of 40 | 20 |
| anchor ratio | 0.5 to 2 | 0.999929 | x_tt_hot_low_rlow | 40 of 40 | 0 |
| release margin, lowest (reported) | at least 1.2 % | 3.85258 % | x_ss_hot_low_rlow | 40 of 40 | 0 |
| release margin, highest (reported) | at most 50 % | 30.1756 % | x_ff_cold_high_rhigh | 40 of 40 | 0 |

The no_zero_state figure read 99.9999 % at x_ff_hot_high_rhigh, x_sf_cold_high_rlow,
x_fs_cold_low_rhigh and x_fs_cold_high_rhigh and 100 % at the other 36 crossings. The start-up figure
ranged from 1.17339e-07 % (x_fs_cold_high_rlow) to 0.000161343 %, and the supply current from
7.8364 uA (x_ff_cold_low_rhigh) to 18.5963 uA. The anchor ratio read 1 to six digits at 38 crossings,
0.999929 at x_tt_hot_low_rlow and 0.999983 at x_ss_hot_low_rhigh.

The release margin rises with the supply and with R, and falls with temperature. The five lowest are
the five processes at 110 C, 1.62 V and low passives (3.85258 % at ss to 5.48947 % at ff), and the five
highest are the five processes at -40 C, 1.98 V and high passives (23.3685 % at ss to 30.1756 % at ff).
No crossing lies under the 1.2 % floor or over the 50 % ceiling.

Nine locked corners are also crossings (ss_cold_low is x_ss_cold_low_rhigh, for example). At each of
them every value in values.csv equals the one that the signoff run of signoff/bias.toml, finished at
13:36 on 2026-12-26 on the same netlist, wrote to build/signoff/bias/spec/values.csv (54 row and
corner pairs, no difference).

Each column of the table below gives the worst of the four outputs at a crossing, and the anchor
column gives the ratio furthest from 1. The line and compliance columns are the 1.8 V runs.

| crossing | line_regulation (%/V) | compliance (%) | startup (%) | no_zero_state (%) | supply_current (uA) | corner_spread (uA) | anchor ratio | release margin (%) | missed | stretch missed |
|---|---|---|---|---|---|---|---|---|---|---|
| x_tt_cold_low_rhigh | 0.488628 | 0.0918653 | 6.5006e-05 | 100 | 7.89965 | 3.39228 | 1 | 10.5031 | none | corner_spread |
| x_tt_cold_low_rlow | 0.432674 | 0.0669274 | 1.09178e-05 | 100 | 11.5416 | 4.97119 | 1 | 7.12717 | none | none |
| x_tt_cold_high_rhigh | 0.488628 | 0.0918653 | 0.000161343 | 100 | 8.01893 | 3.39825 | 1 | 26.4859 | none | corner_spread |
| x_tt_cold_high_rlow | 0.432674 | 0.0669274 | 1.92924e-05 | 100 | 11.6661 | 4.97894 | 1 | 18.0717 | none | none |
| x_tt_hot_low_rhigh | 0.304744 | 0.0577158 | 4.75676e-05 | 100 | 12.4744 | 5.37558 | 1 | 6.85015 | none | none |
| x_tt_hot_low_rlow | 0.287665 | 0.0735272 | 8.37548e-06 | 100 | 18.3279 | 7.91605 | 0.999929 | 4.63969 | none | corner_spread |
| x_tt_hot_high_rhigh | 0.304744 | 0.0577158 | 9.58654e-05 | 100 | 12.5653 | 5.38148 | 1 | 14.102 | none | none |
| x_tt_hot_high_rlow | 0.287665 | 0.0735272 | 2.49581e-05 | 100 | 18.4241 | 7.92369 | 1 | 9.56346 | none | corner_spread |
| x_ss_cold_low_rhigh | 0.454176 | 0.0763113 | 4.1411e-05 | 100 | 7.96446 | 3.42313 | 1 | 9.13351 | none | corner_spread |
| x_ss_cold_low_rlow | 0.4087 | 0.0566429 | 2.30758e-05 | 100 | 11.6598 | 5.02532 | 1 | 6.24168 | none | none |
| x_ss_cold_high_rhigh | 0.454176 | 0.0763113 | 3.9106e-05 | 100 | 8.07393 | 3.42874 | 1 | 23.3685 | none | corner_spread |
| x_ss_cold_high_rlow | 0.4087 | 0.0566429 | 4.58531e-05 | 100 | 11.7746 | 5.03272 | 1 | 15.9038 | none | none |
| x_ss_hot_low_rhigh | 0.30666 | 0.0569188 | 3.96204e-05 | 100 | 12.5642 | 5.419 | 0.999983 | 5.69582 | none | none |
| x_ss_hot_low_rlow | 0.295481 | 0.100867 | 1.10861e-05 | 100 | 18.5063 | 7.9981 | 1 | 3.85258 | none | corner_spread |
| x_ss_hot_high_rhigh | 0.30666 | 0.0569188 | 1.87954e-05 | 100 | 12.6467 | 5.4249 | 1 | 11.9729 | none | none |
| x_ss_hot_high_rlow | 0.295481 | 0.100867 | 4.01314e-05 | 100 | 18.5963 | 8.0066 | 1 | 8.09013 | none | corner_spread |
| x_ff_cold_low_rhigh | 0.533755 | 0.112437 | 2.24263e-05 | 100 | 7.8364 | 3.36203 | 1 | 11.9599 | none | corner_spread |
| x_ff_cold_low_rlow | 0.463842 | 0.0807486 | 3.95658e-05 | 100 | 11.4286 | 4.91928 | 1 | 8.16424 | none | none |
| x_ff_cold_high_rhigh | 0.533755 | 0.112437 | 4.79106e-05 | 100 | 7.96775 | 3.36849 | 1 | 30.1756 | none | corner_spread |
| x_ff_cold_high_rlow | 0.463842 | 0.0807486 | 1.28005e-05 | 100 | 11.5651 | 4.92751 | 1 | 20.5963 | none | none |
| x_ff_hot_low_rhigh | 0.309748 | 0.062793 | 5.23106e-05 | 100 | 12.3899 | 5.33441 | 1 | 8.08436 | none | none |
| x_ff_hot_low_rlow | 0.287358 | 0.0672245 | 1.71432e-05 | 100 | 18.1588 | 7.83799 | 1 | 5.48947 | none | corner_spread |
| x_ff_hot_high_rhigh | 0.309748 | 0.062793 | 7.75143e-05 | 99.9999 | 12.4892 | 5.34036 | 1 | 16.3366 | none | none |
| x_ff_hot_high_rlow | 0.287358 | 0.0672245 | 2.5369e-05 | 100 | 18.2641 | 7.8461 | 1 | 11.103 | none | corner_spread |
| x_sf_cold_low_rhigh | 0.556043 | 0.102927 | 9.53503e-05 | 100 | 7.88504 | 3.39075 | 1 | 8.99482 | none | corner_spread |
| x_sf_cold_low_rlow | 0.486412 | 0.0731508 | 0.000102611 | 100 | 11.527 | 4.96969 | 1 | 6.13646 | none | none |
| x_sf_cold_high_rhigh | 0.556043 | 0.102927 | 4.95204e-05 | 100 | 7.99985 | 3.39754 | 1 | 24.1423 | none | corner_spread |
| x_sf_cold_high_rlow | 0.486412 | 0.0731508 | 5.70502e-05 | 99.9999 | 11.6475 | 4.9784 | 1 | 16.4403 | none | none |
| x_sf_hot_low_rhigh | 0.334496 | 0.05957 | 4.76577e-05 | 100 | 12.464 | 5.37516 | 1 | 6.0034 | none | none |
| x_sf_hot_low_rlow | 0.314806 | 0.0693806 | 3.43036e-05 | 100 | 18.3121 | 7.91334 | 1 | 4.0731 | none | corner_spread |
| x_sf_hot_high_rhigh | 0.334496 | 0.05957 | 2.13596e-05 | 100 | 12.5519 | 5.38164 | 1 | 12.9258 | none | none |
| x_sf_hot_high_rlow | 0.314806 | 0.0693806 | 2.1027e-05 | 100 | 18.4072 | 7.92232 | 1 | 8.7627 | none | corner_spread |
| x_fs_cold_low_rhigh | 0.435091 | 0.0829493 | 8.4052e-05 | 99.9999 | 7.91425 | 3.39357 | 1 | 11.9944 | none | corner_spread |
| x_fs_cold_low_rlow | 0.390468 | 0.0617895 | 5.62253e-05 | 100 | 11.5575 | 4.97306 | 1 | 8.17787 | none | none |
| x_fs_cold_high_rhigh | 0.435091 | 0.0829493 | 6.22702e-05 | 99.9999 | 8.03843 | 3.39889 | 1 | 28.9282 | none | corner_spread |
| x_fs_cold_high_rlow | 0.390468 | 0.0617895 | 1.17339e-07 | 100 | 11.6866 | 4.98005 | 1 | 19.7263 | none | none |
| x_fs_hot_low_rhigh | 0.278885 | 0.056662 | 4.45211e-05 | 100 | 12.4866 | 5.3766 | 1 | 7.72865 | none | none |
| x_fs_hot_low_rlow | 0.264901 | 0.0792682 | 4.4013e-05 | 100 | 18.3448 | 7.91906 | 1 | 5.23708 | none | corner_spread |
| x_fs_hot_high_rhigh | 0.278885 | 0.056662 | 7.42371e-05 | 100 | 12.5808 | 5.382 | 1 | 15.2996 | none | none |
| x_fs_hot_high_rlow | 0.264901 | 0.0792682 | 2.66005e-06 | 100 | 18.4451 | 7.92661 | 1 | 10.3729 | none | corner_spread |

## Where the block misses

No crossing missed a gating row, and no run was voided or lacked a value.

The stretch row corner_spread (each sink within 3.75 to 6.25 uA) was missed at 20 of the 40
crossings, in two groups:

| group | crossings | iout_ua |
|---|---|---|
| cold, passives high | all 10 | 3.36203 (x_ff_cold_low_rhigh) to 3.42874 (x_ss_cold_high_rhigh) |
| hot, passives low | all 10 | 7.83799 (x_ff_hot_low_rlow) to 8.0066 (x_ss_hot_high_rlow) |

This is how a constant-gm loop behaves. It holds gm at 1 / R, so the current rises as R and the
mobility fall, which puts the smallest current at -40 C with high R and the largest at 110 C with low
R. Within each group the process and the supply together move the current by about 2 %.

## What was not run

The crossings were run once on the extracted block with capacitance only, without mismatch. They were
not run on the schematic with this flow, nor on the RC extraction. The ripple and mismatch benches are
not part of the crossings, and neither are the Monte Carlo rows or our own rows held to named corners.
`signoff run` was not run for this document.

## Earlier runs

Until 2026-12-26 the crossings ran on the schematic (build/bias/bias.spice) through an earlier version
of tests/crossings.py, which wrote the deck headers itself and ran ngspice directly. Its crossing names
had no prefix, and it ran the 1.8 V benches once for each pair of supply crossings (120 runs). Those
runs are kept here because other documents refer to them.

The last of them, `taskset -c 2-7 python3 tests/crossings.py --jobs 6` on 2026-12-26 with the same
sizing, met every gating row at every crossing. Its worst figures were 0.55606 %/V for line_regulation
(sf_cold_low_rhigh), 0.1062 % for compliance (ff_cold_low_rhigh), 0.00014381 % for startup
(tt_cold_low_rhigh), 100 % for no_zero_state and 18.591 uA for supply_current (ss_hot_high_rlow), with
release margins from 4.0806 % (ss_hot_low_rlow) to 31.379 % (ff_cold_high_rhigh) and corner_spread
missed at the same 20 crossings. Against it the extracted block reads the same line figure to four
digits, a compliance figure about 6 % higher (0.112437 against 0.1062 %) and release margins 4 to 6 %
lower at their ends (3.85258 against 4.0806 % and 30.1756 against 31.379 %). The two runs differ in
netlist and in how the headers were written, so the comparison does not separate the two.

A run on 2026-12-25 with MSU2 at 1 x 1.335/4 um, a sixth of M1's W/L, failed at tt_cold_high_rlow. The
current bench's operating point landed with the start-up half on (x at 0.752 V, 2.173 uA a sink) while
the forced start settled at 4.987 uA, a ratio of 2.29, and a transient from that point kept swinging
between 1.1 and 8.4 uA for 2 ms. The same run put the release margin over the 50 % ceiling at the five
cold, 1.98 V, high-passive crossings (52.552 % at sf to 70.043 % at fs). MSU2 then became
1 x 2.665/4 um, a third of M1's W/L (sizing/bias.toml, regenerated on 2026-12-25), which halved the
release threshold, and the current bench at tt_cold_high_rlow landed on the running state. An even
earlier run on the first trial size of MSU2 (1 x 1.33/4 um) failed the same way at sf_cold_high_rlow
(ratio 2.63), and in that run sf_cold_high_rhigh landed in the same wrong state with a ratio of 1.79,
which the anchor window lets pass.
