# CI budget

CI must end within 60 minutes on a machine with two cores, which is 120 CPU-minutes. The plan gives
45 of them to the planted faults and, before the layout lands, holds the bias sign-off on the schematic
to 18 minutes on two cores, so that the extracted block still fits. Every run below was made on a
fresh clone with an empty HOME, pinned to two cores:

```
git clone . /tmp/ci-check && cd /tmp/ci-check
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

## The extracted block, projected

The block has no layout yet, so the extracted run is projected from a measured ratio. We ran the mirror
bench on mir_ws (56 devices, 2494 resistors and capacitors once extracted) at tt, extracted and on the
schematic (`signoff sim signoff/prims.toml mirror --corner tt` with and without `--schematic`,
2026-12-26), and then a copy of each run folder with the `op` replaced by `tran 4u 310u` and
`rusage all`, three times each on one core. Both transients took 86 time points.

| | schematic | extracted | ratio |
|---|---|---|---|
| transient analysis time | 0.0126 s | 0.147 s | 11.6 |
| the rest of the run (loading the models and the netlist) | 0.297 s | 0.51 s | 1.7 |

The bias benches at tt on the schematic, timed the same way (copies of the run folders of the signoff
run above with `rusage all` after each analysis, the median of three runs on one core), split as below.
The extracted column applies the two ratios to each part.

| bench | runs in the rows | analysis | rest | one run, schematic | one run, extracted (projected) |
|---|---|---|---|---|---|
| current | 14 | 0.37 s | 1.09 s | 1.46 s | 6.1 s |
| supply | 14 | 0.62 s | 1.35 s | 1.98 s | 9.5 s |
| compliance | 14 | 1.82 s | 1.00 s | 2.82 s | 22.8 s |
| ripple | 14 | 2.88 s | 1.15 s | 4.03 s | 35.4 s |
| startup | 174 | 0.85 s | 2.41 s | 3.26 s | 14.0 s |
| mismatch | 250 | 0.084 s | 1.05 s | 1.13 s | 2.8 s |

Weighted by the runs, the rows cost 4.2 times as much extracted and the fault entries 3.5 times (their
runs are mostly Monte Carlo, whose runs are mostly model loading). On the measured 405 s and 543 s that
gives about 28 minutes for the rows and 32 for the faults on two cores. Applied to the clean-clone run
at 73671ab (451 s and 560 s), it gives 32 and 33 minutes, 64 minutes for the bias sign-off alone, before
the extraction of the block and of each fault's copy, and with the rest of CI (7 min 41 s) about 72
minutes on two cores. Applied to the run at d70fe95 (516 s and 637 s, rest 8 min), it gives 36 and 37
minutes, about 81 minutes in all. Both are over the hour.

The projection rests on the mirror's ratio. The block has 246 devices to the mirror's 56, and the
transient analysis of the extracted mirror is mostly matrix factorisation, which can grow faster than
the device count, so the real figure may be higher. The plan's levers left are fault builds that share
one extraction and our own extracted netlist with parallel fingers merged (`extracted =`), which cuts
the resistor network that the factorisation works on. Neither is built yet, and the overrun stands as
an open point in docs/review.md (T5).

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

Each bench gets `minutes` of about three times its measured run. Every bench runs in a few seconds a
corner or a sample (the longest, ripple at about 4 s at tt), so each has the smallest setting,
`minutes = 1`.
