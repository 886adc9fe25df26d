# CI budget

CI must end within 60 minutes on a machine with two cores, so the budget is kept in CPU-minutes, with a
ceiling of 80 for the whole of .ci/run. The table gives the planned share of each part and what timed runs of .ci/run used: the
whole-run row is from the run of 2026-12-25 after the mirrors were added, the other rows from earlier timed runs.

| part | planned CPU-minutes | measured |
|---|---|---|
| crate build and unit tests | 8 | 1 min 11 s wall for the build, then about 30 s for the pair bench check (five ngspice runs) |
| primitives: generation, sign-off, own checks | 6 | about 40 s wall for `signoff run signoff/prims.toml` (faults 19 s, drc 7 s) |
| bias block: DRC, LVS, extraction with R and C | 6 | not built |
| bias benches at 12 corners (about 80 runs) | 15 | not built |
| Monte Carlo, 50 samples at 4 corners | 10 | not built |
| planted faults | 25 | 2 on the primitives (in the 19 s above), 10 s for the 7 bias entries that have no patch yet |
| margin | 10 | |
| whole .ci/run | 80 | 2 min 19 s wall, 3.5 CPU-minutes (3 min 1 s user, 26 s system), in the run of 2026-12-25 below with eight cells (pairs and mirrors), the mirror benches and their stand-in checks, `make check-lef` and the bias configuration's 14 locked corners, which have nothing to simulate yet |

The runs were made on a fresh clone with an empty HOME, pinned to two cores:

```
git clone . /tmp/ci-check && cd /tmp/ci-check
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run
```

The crate build includes fetching and compiling the crates from crates.io into the clone's own
.cargo-home, which is why it dominates. Generating the three pair cells took 17 ms on one core, and a
pair of 64 fingers a device took 0.18 s (`taskset -c 0 target/release/tonmir pair ...`).

Each bench gets `minutes` of about three times its measured run. The pair and mirror benches run in a
few seconds a corner, so they have the smallest setting, `minutes = 1`. The table is to be measured again once the
bias benches and their faults exist.
