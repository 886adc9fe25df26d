# CI budget

CI must end within 60 minutes on a machine with two cores, so the budget is kept in CPU-minutes, with a
ceiling of 80 for the whole of .ci/run. The table gives the planned share of each part and what timed runs of .ci/run used: the
rows of the bias block are from a run of 2026-12-25 with the bias block on its schematic, the whole-run
and primitives rows from the latest run of the same day, after the guard rings were added, and the crate
row from earlier timed runs.

| part | planned CPU-minutes | measured |
|---|---|---|
| crate build and unit tests | 8 | 1 min 11 s wall for the build, then about 30 s for the pair bench check (five ngspice runs) |
| primitives: generation, sign-off, own checks | 6 | in the latest run, 36 s for the primitives' 3 faults and 29 s for the rest of `signoff run signoff/prims.toml` with fourteen cells; the ring and dummy check's 39 pytest cases took 13 s and `make check-rings` under a second |
| bias block: DRC, LVS, extraction with R and C | 6 | no layout yet |
| bias benches at 14 corners, and Monte Carlo, 50 samples at 5 corners | 25 | 301 s wall for the spec check of `signoff run signoff/bias.toml` (5 benches at 14 corners, 250 Monte Carlo runs) |
| planted faults | 25 | 495 s wall for the 9 bias entries, two of them with 250 Monte Carlo runs each; 36 s for the primitives' 3 in the latest run |
| margin | 10 | |
| whole .ci/run | 80 | 19 min 5 s wall, 33 CPU-minutes (29 min 16 s user, 3 min 50 s system), in the latest run below, with fourteen cells (the two ring cells new), the ring and dummy check, the bias block's schematic with its benches, Monte Carlo and faults, and every test script of `make test`. The run before the rings took 19 min 14 s and 33 CPU-minutes |

After the start-up repair the start-up bench runs four transients (one of them a 310 us ramp) instead
of an operating point and two, about 5 CPU-seconds a run, and it runs 160 more times for the three rows
held on 40 samples, plus the early-release and whole-sink compliance entries. A clean-clone .ci/run of
2026-12-25 at that state took 32 min 30 s wall and 77 CPU-minutes (70 min 57 s user, 6 min 25 s
system), pinned to four cores (taskset -c 4,5,6,7), not two: 401 s wall for the spec check of
`signoff run signoff/bias.toml` and 1016 s for its 11 fault entries, and 241 s for tests/bias_bench.py.
That is close to the 80 CPU-minute ceiling above and within the plan's 120. It was not timed on two
cores, so the two-core wall time is not known; at 77 CPU-minutes it cannot be under 39 minutes.

The runs were made on a fresh clone with an empty HOME, pinned to two cores:

```
git clone . /tmp/ci-check && cd /tmp/ci-check
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run
```

The crate build includes fetching and compiling the crates from crates.io into the clone's own
.cargo-home, which is why it dominates. Drawing the cells is a small part of the primitives' share.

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
corner or a sample (the longest, compliance at ff_cold_low_rhigh, in about 9 s), so each has the
smallest setting, `minutes = 1`. The table is to be measured again once the
bias benches and their faults exist.
