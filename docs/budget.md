# CI budget

CI must end within 60 minutes on a machine with two cores, which is 120 CPU-minutes. The plan gives
45 of them to the planted faults and, before the layout lands, holds the bias sign-off on the schematic
to 18 minutes on two cores, so that the extracted block still fits. Every run below was made on a
fresh clone with an empty HOME, pinned to two cores. The clone must sit beside the project's own
folder, because signoff's lock check reads ../shared/lock and is skipped (N/A) where there is none:

```
git clone . ../ci-check && cd ../ci-check
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run
```

## Measured

The clean-clone run of 2026-12-26 at commit 73671ab (the start-up and compliance benches of
docs/bias_benches.md, the early-release entries on release_margin_corners) passed in 24 min 34 s, with
2241 s of user and 283 s of system time, 42 CPU-minutes. The same run at commit 9646570, before these
changes, took 41 min 36 s. The run at commit d70fe95, with the sink rails of 20 x 2/8 um (docs/sizing.md,
Sigma against 300 samples), passed in 27 min 13 s, with 2504 s of user and 309 s of system time, 47
CPU-minutes. Group times are read from each run's log and the times of its build folders.

| part | plan (CPU-minutes) | 9646570 (wall) | 73671ab (wall) | d70fe95 (wall) |
|---|---|---|---|---|
| crate build and `make test` (tests/bias_bench.py within it) | 8 | about 7 min (210 s) | 6 min 50 s (194 s) | 7 min 12 s (194 s) |
| cells, the block's schematic and `make check-rings` | | | 2 s | 1 s |
| `signoff run signoff/prims.toml` (14 cells, 3 faults) | 6 | | 49 s | 47 s |
| bias block: DRC, LVS, extraction | 6 | no layout | no layout | no layout |
| `signoff run signoff/bias.toml`, rows | 15 + 12 + 12 | 709 s | 451 s | 516 s |
| `signoff run signoff/bias.toml`, fault entries (11, then 12) | 45 | 1295 s | 560 s | 637 s |
| `signoff run signoff/bias.toml`, whole | | 33 min 24 s | 16 min 51 s | 19 min 14 s |
| whole .ci/run | 120 | 41 min 36 s | 24 min 34 s | 27 min 13 s |

| part, extracted block | 8ca0b9e (Magic's netlist) | c85cd52 (merged netlist) |
|---|---|---|
| crate build, `make test`, cells, the block, `make check-rings` | 8 min 12 s | 9 min 18 s (tests/bias_bench.py 287 s) |
| `signoff run signoff/prims.toml` (15 cells, 3 faults) | 75 s | 50 s |
| `signoff run signoff/bias.toml`: DRC, LVS, extraction, LEF | 13 s | 14 s |
| `signoff run signoff/bias.toml`: rows | 703 s | 223 s |
| `signoff run signoff/bias.toml`: fault entries (11) | 716 s | 282 s |
| `signoff run signoff/bias.toml`, whole | 23 min 39 s | 8 min 25 s |
| whole .ci/run | 33 min 7 s | 18 min 34 s |

The clean-clone run of 2026-12-26 at commit c85cd52, the first on the merged netlist (section The
merged netlist), passed in 18 min 34 s, with 1503 s of user and 168 s of system time, 28
CPU-minutes, and the lock compared. `signoff run signoff/bias.toml` took 8 min 25 s, under the 18
minutes that the plan allows it, and ended SIGNOFF OPEN with every open item in signoff/pending.
The fault phase is now shorter than the rows, and sink1_halved, first in the list, no longer sets it.
The other cores of the machine were running other sign-off and simulation jobs during this run, so
its times may read a little long. `make test` grew by the new checks of tests/bias_bench.py (four
benches refused off the rails) and the pytest cases of the merge and the crossings.
A second clean-clone run, at commit 11597d9 (the datasheet, the xschem testbench and the release
check added, with their tests in `make test`), passed in 20 min 18 s on two cores with 27 CPU-minutes
of user time: about 10 min 40 s to the end of `make test` and the block's build (tests/bias_bench.py
315 s), 56 s for prims, and 8 min 43 s for `signoff run signoff/bias.toml` (rows 227 s, fault entries
297 s), again with other jobs on the other cores.

The clean-clone run of 2026-12-26 at commit 8ca0b9e, the first with the block's layout (rows judged on
its extraction with capacitance only), passed in 33 min 7 s, with the lock compared. From the start of
the run to the end of prims' sign-off took 9 min 27 s (crate build, `make test`, the cells and the
block, `make check-rings`, 75 s for `signoff run signoff/prims.toml`), and `signoff run
signoff/bias.toml` 23 min 39 s: 13 s for DRC, LVS, extraction and LEF, 703 s for the rows and 716 s
for the 11 fault entries, each of which rebuilds and re-extracts its own copy of the block. That is
well inside the hour, and 5 min 39 s over the 18 minutes that the plan set for the schematic's
sign-off. A second clean-clone run at 11d150c (documents and `make mc` changed) passed in 31 min 49 s,
655 s for the rows and 674 s for the fault entries. The entry sink1_halved runs its 250 Monte Carlo
runs in one slot and sets the fault phase: it took 650 s in the run at 8ca0b9e, while the ten other
entries shared the second slot. The run before it on the schematic, at 7d06438 with other jobs on the other cores, took
638 s for the rows and 652 s for the fault entries, so the schematic's sign-off was itself over
the 18 minutes once the own band entry had left the run (docs/bias.md, Planted faults).

The bias sign-off met the 18 minutes that the plan allows it on the schematic at 73671ab and misses
them at d70fe95 by 74 s. The rails of 20 x 2/8 um add 40 fingers to the block, and a run of the
mismatch bench, which is mostly the loading of the models and the netlist, takes about 20 % longer
(1.22 to 1.48 s against 1.08 to 1.14 s on the rails of 12 x 2/4 um, four runs of each netlist
alternated on one core, 2026-12-26). The mismatch bench runs 750 times in the sign-off, 500 of them in the two Monte Carlo
fault entries. The same runs on one core read 1.5 to 1.9 s a few minutes earlier, so a single timed
run of the machine carries some tens of percent of noise. A second clean-clone run, at f9487f7 (only
documents changed after d70fe95), passed in 26 min 19 s, with `signoff run signoff/bias.toml` in
18 min 38 s (rows 483 s, fault entries 634 s), 38 s over.

The crate build includes fetching and compiling the crates from crates.io into the clone's own
.cargo-home. A fault's build recompiles the patched crate in the release profile, which builds
incrementally (Cargo.toml), so each fault copy takes a few CPU-seconds instead of about 95.

## Where the bias sign-off went

The run at commit 9646570 spent 709 s on the rows of `signoff run signoff/bias.toml` and 1295 s on its
11 fault entries. Three changes brought that down:

- The fault entries startup_early_release and startup_release_below_stall name our own row
  release_margin_corners (five start-up runs without mismatch) instead of release_margin (160 runs
  under mismatch). The first entry took 787 s before, and each takes about 21 s now.
- The start-up bench runs the forced start and the forced-down ramp as one `tran 1u 340u` with Gear
  integration, and the supply ramp and the release from zero at 200 ns steps. One run at tt takes
  about 3.3 s on one core, against 4.6 to 7 s before. It runs 174 times in the rows and 38 times in
  the faults.
- The compliance bench runs `tran 4u 310u`, about 2.8 s at tt against 5.1 s.

The figures of both benches were compared with fine-step runs of the earlier decks, and the
tolerances are in docs/bias_benches.md. No row, corner, sample count or fault entry was cut, and the
faults of the specification keep the rows it names for them. The two Monte Carlo fault entries
(sink1_halved and sink1_cascode_halved_band, 250 mismatch runs each) are now the largest part, about
410 s each, run side by side.

`taskset -c 0,1 signoff run signoff/bias.toml` in the work tree on 2026-12-26 (not a clean clone, with
other jobs on the other cores) took 15 min 49 s, 405 s for the rows and 543 s for the 12 fault entries
(three of them errors, for patches of the layout that is not drawn), 1615 s user and 222 s system time.
The fault entries took, from the times of their folders:

| entry | row | runs | wall time |
|---|---|---|---|
| startup_removed | startup | 14 | 38 s |
| startup_removed_zero_state | no_zero_state | 14 | 43 s |
| sink1_halved | ratio_band_out1 | 250 | 407 s |
| sink1_halved_compliance | compliance | 14 | 40 s |
| sink1_cascode_halved | compliance | 14 | 37 s |
| sink1_cascode_halved_band | ratio_band_out1 | 250 | 421 s |
| startup_early_release | release_margin_corners | 5 | 22 s |
| startup_release_below_stall | release_margin_corners | 5 | 21 s |
| sink1_cascode_gate | compliance | 14 | 37 s |

Two entries run at a time, so the column adds up to more than the 543 s.

## The extracted block

Magic's RC extraction of the block (`signoff extract` with parasitics = "rc", 15 s) holds 64425
resistors on 2008 nodes. Most are meshes of 1 kOhm to 1e14 Ohm among the tap and well contacts of VSS
and VDD, and the rest sit in each finger's li1 straps and diffusion contacts (585 Ohm a p+ contact in
the kit's Magic rules). On it one operating point of the current bench at tt took 390 s on one core,
and every other bench ran past its minute. We timed the same bench on netlists of our own made from
that extraction by extract/reduce_rc.py, with `signoff sim CONFIG current --corner tt --samples 0`
and a scratch configuration whose `extracted =` names each netlist (2026-12-26, one core):

| netlist | resistors | `signoff sim`, whole | idd_ua | sink currents (uA) |
|---|---|---|---|---|
| Magic's RC extraction | 64425 | 405 s | 11.7213 | 5.0305 to 5.0314 |
| spanning forest and every resistor up to 1 kOhm, series chains joined | 3594 | 18.0 s | 11.7239 | 5.0320 to 5.0326 |
| every net's resistors joined, capacitance only | 0 | 3.9 s | 11.7387 | 5.0396 (all four) |
| the schematic | 0 | 1.3 s | 11.7388 | 5.0396 (all four) |

Resistance lowers the sink currents by 0.17 % and spreads the four by 0.018 % at tt, against a sigma
of 0.5 to 0.8 % and a 10 % band on the typical current. With the supply bench the three reduced
netlists read 0.3589 to 0.3595 %/V at tt (18 to 25 s, 3 s and 1.9 s a run), within 0.2 % of each
other. extract/reduce_rc.py keeps no resistor that a path of kept ones spans with under 1 % of its
value (tests/test_reduce_rc.py), but even its 3594 resistors make each run about 11 times as long
as the schematic's, so CI would need over two hours. signoff/bias.toml therefore extracts capacitance
only (parasitics = "c", signoff's own default), and the netlists with resistors stay a study. On
the same extraction extract/reduce_rc.py with its defaults (1 kOhm, 1 %) now keeps 17830 resistors, and
`--short-ohm 10` 14453; the options that gave the 3594 of the table above were not recorded. The rows on
the 17830-resistor netlist, run outside CI, are in docs/bias.md (Rows on the RC extraction).

Monte Carlo runs are mostly the loading of the kit's models. The mismatch bench's first sweep at
50 mV steps instead of 20 mV gave every figure of the 250 runs of the rows within 6.6e-6 of its value
(`signoff sim signoff/bias.toml mismatch -j 6`, 2026-12-26) and took the same 2.25 CPU-seconds a run,
so the bench keeps its 20 mV first step.

The signoff run of signoff/bias.toml on the extracted layout (capacitance only, pinned to two cores
with the CI run of the schematic on two others, 2026-12-26) took 22 min 32 s: 699 s for the rows and
652 s for the 11 fault entries, each of which re-extracts its own copy of the block. The schematic's
rows took 638 s in the CI run beside it, so extraction with capacitance costs about 10 % more a run.

## The merged netlist

A run of any bias bench is mostly the loading of the netlist. ngspice expands each instance of the kit's
nfet_01v8 or pfet_01v8 with all of the model's bins (48 .model cards for nfet_01v8), and Magic's
extraction gives each of the block's 314 fingers (78 of them dummies) an instance of its own. Timed with
`/usr/bin/time` on one core (2026-12-26): a deck of the header and one resistor loads in 0.27 s, decks
of 80, 160 and 320 fingers of nfet_01v8 with mismatch in 0.74, 1.02 and 1.99 s, and in one mismatch run
on Magic's extraction 2.09 s of its 2.3 s went before the dc sweep, which took 0.18 s. The start-up
bench loads the netlist three times, because `alterparam` and `reset` expand it again for each of its
three runs (1.95 and 1.77 s for the two resets at tt).

So signoff/bias.toml now names a netlist of our own with `extracted =`, which the plan lists as the last
lever (Budgets). `make bias-cell` runs `signoff extract signoff/bias-magic.toml bias` (signoff's own
extraction, capacitance only; that configuration names no netlist of ours, because signoff extract reads
the named one where there is one), and extract/merge_parallel.py joins the fingers of one model, W and L
between the same four nets into one kit instance with m and mult set to their count: 314 fingers become
61 instances. m multiplies the device in ngspice; the kit divides each instance's threshold mismatch by
sqrt(l w mult), so one draw for the merged instance has the spread of the mean of the fingers' draws. The
drain and source areas and perimeters are the fingers' means, each finger turned to its group's order
first, so the totals are Magic's. Every capacitance is kept. signoff's pex check holds the netlist to the
schematic (netgen: circuits match uniquely) and found 3033 fF of wiring in it, all of Magic's.
tests/test_merge_parallel.py (20 cases) checks the merge and its refusals. A fault of the layout builds
`make bias-layout` alone, because signoff extract refuses a layout that does not match its schematic.

One run at tt on one core (`/usr/bin/time ngspice -b` in the run folders of the two `signoff sim`
runs below, 2026-12-26):

| bench | Magic's extraction | merged |
|---|---|---|
| current | 2.42 s | 0.64 s |
| supply | 2.72 s | 0.59 s |
| compliance | 3.30 s | 0.76 s |
| startup | 5.99 s | 1.32 s |
| ripple | 7.89 s | 1.42 s |
| mismatch (ngspice alone) | 2.2 s | 0.5 s |

The figures of the two netlists were compared in `signoff sim` runs of 2026-12-26 (docs/bias.md, The
netlist that is signed off): at the 14 corners every figure of the current, supply, compliance, ripple
and start-up benches agrees within 0.06 % of its value, or 0.0001 points for the start-up figures that
lie near zero or 100 %, and the 300-sample runs of `make mc` and `make mc-startup` agree within their
sampling error. The whole `make mc` took 3 min 29 s on six cores, against 10 min 24 s on Magic's
extraction, and `make mc-startup` 4 min 57 s against 13 min 21 s.

A first trial of a start-up deck that moves from run to run with `alter` instead of `alterparam` and
`reset` took 4.33 s against 6.61 s at tt on Magic's extraction, with every printed figure equal. It is
not in the bench. ngspice applies a `.nodeset` to the first point of a `uic` transient, so the hints of
the false-root cases of tests/bias_bench.py are multiplied by `(mode != 0)` and vanish for the supply
ramp; with one netlist for all three runs they stayed, and the hinted supply ramp left the rails. With
the merged netlist a reset costs a fraction of a second.

## Generation time

Generation time is measured outside CI with `make bench` (bench/generation.py). The script runs every
`tonmir` line of the README's code blocks in README order, one process a cell, then a pair of 64 fingers
a device, and then has the kit's own Magic generator draw one nfet_01v8 (W = 2 um, L = 1 um, four
fingers) with `magic::gencell_makecell`. Every process is pinned to core 0, and each figure is the median
of 10 runs. The tonmir figures include starting each process. The run of 2026-12-25, on a machine with
8 cores (`nproc`), gave:

| measurement | median of 10 |
|---|---|
| tonmir, the README's five cells (pair_n, mir_ws, rbeta, cdec, mir_ws_ring) | 27.3 ms |
| tonmir, pair of 64 fingers a device | 7.3 ms |
| Magic, whole process with start-up and technology load, one nfet_01v8 | 364 ms |
| Magic, the generator call alone, timed inside the Tcl script | 19.8 ms |

So one device from Magic, counted as a whole process, takes 13 times as long as tonmir's five cells and
67 times one tonmir cell (5.5 ms on average). The generator call alone takes 0.72 times tonmir's five
cells and 3.6 times one tonmir cell.

The README now also holds mir_ws_fold and the whole bias block (`tonmir bias`). The run of
2026-12-26 gave 74.5 ms for the seven, and ten runs of `tonmir bias --sizing sizing/bias.toml` alone,
pinned to one core, took 0.06 s each (median, /usr/bin/time), under the second that the plan allows.

Each bench gets `minutes` of about three times its measured run. Every bench runs in a few seconds a
corner or a sample (the longest, ripple at about 4 s at tt), so each has the smallest setting,
`minutes = 1`.
