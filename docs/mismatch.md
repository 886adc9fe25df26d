# Mismatch bench

The mismatch rows of signoff/bias.limits.toml judge each of the four sinks of the bias block against
the current that actually feeds the sink mirror. The figures mismatch.ratio1_pct to ratio4_pct are

    ratio_k = 100 x I(out_k) / (I_ref x design ratio)

where the design ratio is W x fingers of sink.M2 over sink.M1 in the sizing (1 for our 1:1:1:1:1
sink), so 100 means an exact copy. Each row takes 50 samples with fixed seeds at tt, ss_cold_low,
fs_cold_low, ff_cold_high and ff_cold_low_rhigh. mismatch_outk holds the sigma to 1.5 %,
ratio_band_outk holds the mean plus and minus 3 sigma within 95.5 to 104.5 %, and the stretch rows
ratio_mean_outk report the mean.

The bench is a command, tests/cases/mismatch.py, which signoff runs once for each corner and sample. It
reads the block's netlist from $SIGNOFF_NETLIST, writes its own deck around $SIGNOFF_HEADER and that
netlist in $SIGNOFF_DIR, and prints `name = number` lines. It needs python3 (standard library only)
and ngspice, and it exits with 1 and a message whenever a run cannot give a figure.

## Testbench

| element | nodes | value |
|---|---|---|
| VDD | vdd, 0 | $SIGNOFF_VDD, swept up from 0 V |
| VHOLD | hold, 0 | 0.9 V |
| VA1 to VA4 | hold, out1 to out4 | 0 V ammeters, I(out_k) |
| XDUT | vdd 0 out1 out2 out3 out4 | `.subckt bias`, in the port order of the netlist |

The port order of XDUT is taken from the `.subckt bias` line, and a block whose ports are not exactly
VDD, VSS and out1 to out4 fails the run. Each run writes a `.spiceinit` with `num_threads=1` and
`rndseed` set to $SIGNOFF_SEED (1 without a seed), next to the `.option seed` of signoff's header.

| printed | unit | meaning |
|---|---|---|
| iref_ua | uA | reference current, the sum of the fingers' drain currents |
| iref_fingers | | number of reference fingers found (m counted) |
| sweep_step_mv | mV | step of the VDD sweep that gave the figures |
| ratio1_pct to ratio4_pct | % | sink k to reference, in % of the design ratio |

## Reference current

The reference follows rule C2 of docs/review.md. In our schematic the reference current leaves the
PMOS mirror (bias_pmir) through the cascode M5c on top of M5, and its drain is the labelled net iref.
The bench walks the hierarchy from `.subckt bias` down, maps every port to the net above it, and keeps
each kit transistor with its type (pfet or nfet in the name of the kit cell or model, or the type of
a `.model` in the netlist). A reference finger is a PMOS with one diffusion on iref, where a piece
iref__N that wire resistance leaves in an extracted netlist counts as iref. Either diffusion may be the
one on iref, because extraction lists drain and source in no fixed order, and a device with both on
iref carries no current and is left out. The NMOS reference cascode of the sink (M3 of bias_sink) also
has its drain on iref, and it is left out because it is an NMOS.

The total width of the fingers found, W x m summed, must be within 1 % of W x fingers of M5c in the
sizing, or of M5 when the sizing has no M5c. The sizing is read from $TONMIR_BIAS_SIZING, or from
sizing/bias.toml when that is not set. The run fails when no finger is found or the width is off, and
the message lists the devices found. With tests/cases/bias_sizing.toml the rule finds the eight
fingers XM4_2_1 to XM4_2_8 of Xpmir, 16 um in all.

The current of each finger is its BSIM drain current. The kit's transistor is a subcircuit around one
device named m plus the subcircuit's name, so a finger in the schematic is probed as
`@m.xdut.xpmir.xm4_2_1.msky130_fd_pr__pfet_01v8[id]`, and a finger of a flat netlist as
`@m.xdut.xpmir_xm4_2_1.msky130_fd_pr__pfet_01v8[id]`. An M device is probed as `@m.xdut.NAME[id]`.
ngspice reports id of a conducting PMOS as positive whichever diffusion comes first, so the bench adds
the values as they are. Note that the kit's own cells cannot be written as M devices for ngspice, since
they are subcircuits, so such a netlist fails in the simulator.

We divide by the measured reference and not by the design 5 uA, because the sinks copy whatever flows
into iref. Suppose M5 carries 2 % more than its share of the core current through its own mismatch.
Then iref and all four sinks rise by 2 %, and every ratio stays at 100 %. What is left in ratio_k is
the mismatch of the sink mirror itself, its M1 against its M2_k, which is what the rows ask for.
Divided by 5 uA, every sink would also carry M5's error and the spread of the core current. Divided by
the mean of the four sinks, the mismatch of the sink's own M1 would cancel instead (docs/bias.md).

## Operating point

The block has more than one DC solution. An op started from all nodes at zero lands on some samples
on a state far from the design current, and on others its gmin stepping overflows in the kit's model
of res_xhigh_po, which ngspice prints as an error. So the bench reaches the operating point as a slow
supply would, with a dc sweep of VDD from 0 V to $SIGNOFF_VDD in which each point starts from the last,
and the figures are read at the last point. Where the zero-current branch ends, ngspice still has to
search with gmin stepping, and on a few samples that search fails in the same two ways. A run
therefore tries steps of 20, 10 and 50 mV in turn (each rounded so that the last point falls on VDD)
and takes the first sweep that has no ngspice error, leaves the reference within a third to three
times the design current and every sink within 0.2 to 5 times its share of the reference. The corners
alone move the current from 0.67 to 1.6 times its design value, a faulty sink may sit at half its share
(the fault sink1_halved), and the false solutions lie a decade or more away. When all three sweeps
miss, the run fails with the reason of each.

The bench runs ngspice without the `ngbehavior=hsa` of signoff's own decks, because in that mode a dc
sweep solves every point from scratch.

Three dice of 1500 in `signoff sim signoff/bias.toml mismatch --schematic --samples 300 --seed 40637`
(2026-12-26, rails of 12 x 2/4 um) still ended on a false solution at every step size, with the
reference at 0.47 to 1.1 uA. In the first of them (ff_cold_high sample 406370083) M2's source s2 sat at
1.9e8 V, on the res_xhigh_po model's second root, the same root that the start-up bench shuts out with
its holds (docs/bias_benches.md). A dc sweep has no time in which to let go of a hold, so the deck
clamps s2 to the rails with two diodes of the testbench (IS = 1e-14 A), one to VDD and one from VSS,
and a run whose s2 ends more than 0.3 V outside the rails is a miss like the others. At the running
state the clamps carry about 1e-14 A against the core's 2.5 uA. With them the three dice gave figures
at the first step (20 mV), and on the other 345 dice of a second run at ff_cold_high and
ff_cold_low_rhigh (`--samples 174`, same seed) every ratio and iref_ua moved by at most 1.3e-6 of its
value. The clamps sit on the net xdut.s2, so a block without that net would leave them on a loose node,
where they do nothing.

The bench does not judge start-up. With the start-up devices Xmsu1 to Xmsu4 removed, the sweep still
reaches the running state (case "start-up removed" below), so start-up is left to the rows startup and
no_zero_state.

## Checks of the bench

`python3 tests/mismatch_test.py` (PDK_ROOT set, target/release/tonmir built) writes the schematic from
tests/cases/bias_sizing.toml and runs the bench on it and on copies, each in its own folder under
build/tests/mismatch. It runs without signoff, with a header of the kit's tt section (tt_mm and
`.option seed` for the cases with mismatch), and took 15 s. The results below are from the run
of 2026-12-25. The run of 2026-12-26, with the clamps on s2, passed all 19 checks and gave the same
schematic figures (100.0305 % on every sink, iref 4.9994 uA).

| case | expected | result |
|---|---|---|
| schematic, tt, no mismatch | ratios within 1 % of 100, 8 fingers | 100.0305 % on every sink, iref 4.9994 uA, 8 fingers |
| flat copy, x1/n written x1_n | same figures within 0.01 % | equal to the printed digits |
| flat copy, every other finger's diffusions swapped | same figures within 0.01 % | equal to the printed digits |
| start-up removed | same figures within 0.01 % | 1.8e-4 % from the schematic |
| one finger of M5c removed | fails on the width | 14 um against 16 um |
| iref renamed in the top cell | fails, nothing found | no PMOS finger, 0 NMOS left out |
| M5c on irefp, joined to iref by a 0 V source | fails, the NMOS alone is on iref | no PMOS finger, 8 NMOS left out |
| missing netlist, netlist cut inside bias_pmir | fails | cannot read, no .ends |
| sizing without M5c, missing sizing | fails | M5 is 32 um, cannot read |
| rails of sink 1, then sink 4, 2 % wider | that ratio moves as a replica finger, the others within 0.05 % | +2.2687 % on that sink, 0.0000 % on the others, replica +2.2839 % |
| mismatch, seed 5 twice and seed 6 | same figures twice, other figures with seed 6 | 99.0861, 99.7421, 98.7779, 99.5080 % twice, seed 6 differs |
| 0 V ammeter between iref and the sink, seed 3 | fingers' sum within 0.1 % of the ammeter | 5.139488 against 5.139516 uA, 5.5e-4 % apart |
| M5c as M devices, half on pieces iref__N | 8 PMOS, 16 um, probes @m.xdut.NAME[id] | as expected (netlist only) |
| first sweep missing, then all three | the next step is used, then the run fails | 10 mV used, then refused (stand-in simulator) |
| reference at 1.01 and 0.99 times a third of the design current, and at 0.99 and 1.01 times three times it; sink 1 at 0.201, 0.199, 4.99 and 5.01 times its share | accepted inside each edge, refused past it | as expected at all eight edges (stand-in simulator) |
| M2's source at -0.29 and -0.31 V, at 2.09 and 2.11 V (VDD 1.8 V), and at 1.9e8 V | accepted inside each edge, refused past it and on the root | as expected at all five (stand-in simulator, run of 2026-12-26) |

The widths alone promise 2.00 % for a sink 2 % wider, while the sink moved 2.27 %. The kit adds a
narrow-width term at W = 2 um and L = 4 um, and two replica fingers of W = 2 and 2.04 um at the gate
and drain voltages of the sink rail differ by 2.28 %, so the test compares the sink with the replica
(within 5 %) and the replica with the widths (within 15 %).

The fault sink1_halved shows the other side. With tests/faults/bias_sink1_halved.patch applied to a
copy of src, `tonmir bias --sizing tests/cases/bias_sizing.toml` from that build, and the bench run on
its netlist with the tt header of the test, ratio1_pct is 50.015 % and the other sinks 100.031 %, so
ratio_band_out1 fails as the fault entry expects.

## Figures of the schematic

From `signoff sim CONFIG mismatch --schematic --corner CORNER --samples 50`, run on 2026-12-25 for
each corner below, where CONFIG was signoff/bias.toml with the [[bench]] entry of the next section
added (its command prefixed with `TONMIR_BIAS_SIZING=tests/cases/bias_sizing.toml`) and the cell's
schematic pointed at the netlist that `target/release/tonmir bias --sizing tests/cases/bias_sizing.toml`
writes. Every row was met on the schematic. The table gives the worst sink of each row.

| corner | sigma (mismatch_out) | 3 sigma band (ratio_band_out) | mean (ratio_mean_out) | sweeps not at 20 mV |
|---|---|---|---|---|
| tt | 1.075 % (out2) | 96.70 to 103.01 % | 99.89 % | 0 |
| ss_cold_low | 1.357 % (out2) | 95.84 to 103.80 % | 99.86 % | 0 |
| fs_cold_low | 1.319 % (out2) | 95.95 to 103.69 % | 99.86 % | 0 |
| ff_cold_high | 1.264 % (out2) | 96.13 to 103.55 % | 99.87 % | 2 |
| ff_cold_low_rhigh | 1.363 % (out2) | 95.84 to 103.86 % | 99.88 % | 1 |

The same seeds serve every corner, so sink 2 is the widest at each of them. The margin is small, with
a worst sigma of 1.363 % against 1.5 % and a lowest band edge of 95.84 % against 95.5 %.

## Run time

One run of the bench is one ngspice sweep when the first step succeeds, 1.22 s on average over the ten
passing runs of `python3 tests/mismatch_test.py`. The five Monte Carlo corners of the runs above, 250
samples, took 477 CPU-seconds (user and system) and 5 min 54 s of wall time under `taskset -c 0,1`, so
1.9 CPU-seconds a sample with signoff's own work.

## Configuration

The entry for signoff/bias.toml, which reads the sizing from sizing/bias.toml:

```
[[bench]]
name = "mismatch"
command = "python3 tests/cases/mismatch.py"
cell = "bias"
minutes = 1
```
