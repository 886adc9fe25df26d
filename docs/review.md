# Design review findings

Each finding of the design reviews of the plan has one row here, with the test or run that covers it
and its state. R1 to R10 come from the first review, C1 to C3 from the second, and L1 from a run of the README's
commands read into other tools. H1 is a hand check that came with the mirrors, S1 to S4 and F1 and F2 come from the review of the bias schematic step and the feasibility study, B1 from the runs of the mismatch bench, G1 from drawing the guard rings, M1, M2, T1 to T5 and L2 from the review of the start-up repair and the layout step, P1 to P3 from the draws made after the start-up repair, D1 to D3 from drawing the block's layout, E1 and E2 from bringing its sign-off under 18 minutes, K1 from a report on the datasheet's temperature figures, and K2 from a report of the kit's licon.15 markers on the resistor arrays. "Covered" means the
named tests or runs exist and pass in CI. "Open" means nothing covers the finding yet, and the part it
concerns stands in signoff/pending where the locked pending list has a row for it, or else in the
open points of docs/bias.md.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | Shared diffusion joins nets | Unit tests in src/prim/mos.rs: joining_strip_is_refused_with_position, dummy_on_two_nets_is_refused, dummy_gate_off_bulk_is_refused, gate_on_a_strip_net_is_refused, different_sources_break_with_dummies, no_conductor_carries_two_nets, lone_gate_bus_keeps_the_tap_clear_of_poly_contacts; in src/prim/mirror.rs wide_swing_nets and cascode_and_simple_nets (every finger's nets in the netlist). LVS and DRC in `signoff run signoff/prims.toml` on pair_n, pair_p, pair_n_abab, the two-row pair_n2, and the mirrors mir_simple_n, mir_cas_n, mir_ws and mir_ws_p, whose cascode rows share no net between devices and are parted by diffusion breaks with a dummy on each side. `make check-rings` (checks/rings_dummies.py, in CI) proves on every built cell, from KLayout's connectivity, the asked-for dummies at both ends of every matched row, each gate tied to the bulk and no dummy joining two nets; tests/test_rings_dummies.py has its failing cases (a missing end dummy at either end, a dummy gate on a signal net or on a tap that is not the bulk net, a dummy across two nets, a dummy with diffusion on one side only, unequal dummy counts in both orders). | Covered, with one change to the plan: signoff's LVS did not drop our dummies (gate on B, drain and source on S) as shorted devices, so the subcircuits list every dummy (XDUM) and LVS matches them device for device. A diode-connected device (M1 of the simple mirror, M3 of the cascode mirror, MWS) is allowed only where the mirror names the net as joined outside the row; the row check still refuses a gate on a strip net otherwise. |
| R2 | Row 1 out of reach with short, uncascoded devices | sizing/size_bias.py predicts row 1 from its tables for every candidate (docs/sizing.md, Long L against PMOS cascodes, with the simulated figures of run r2-1); the chosen core is L = 4 um with M2c and PMOS cascodes. The supply bench reads 0.643 %/V worst (ff_cold_low_rhigh) in `signoff run signoff/bias.toml` of 2026-12-25 on the schematic, and the 40 crossings 0.665 %/V worst (docs/crossings.md) | Covered on the schematic; the extracted block is pending (layout) |
| R3 | A sink halved as a whole cannot fail row 3 or the sigma rows | Fault entries of signoff/bias.toml with patches: sink1_halved (ratio_band_out1, caught with a 3 sigma band of 48.97 to 51.07 %), sink1_halved_compliance (compliance, a miss at 0.107 %), sink1_cascode_halved (compliance, a miss at 0.188 %), sink1_cascode_halved_band (ratio_band_out1, a miss at 97.34 %; out of the run since, because the locked pending list holds no row for it), sink1_cascode_gate (compliance, caught at 99.98 %), in `signoff run signoff/bias.toml` of 2026-12-26 on the schematic with rails of 20 x 2/8 um (docs/bias.md, Planted faults). For the primitive, tests/mirror_bench.py reads an output 2 % wider as a 2.03 % error on that output alone | Covered for the halved sink; the halved cascode is caught by no row since the rails were resized (T4), a listed miss in signoff/pending with the two compliance misses that S1 and the plan expect |
| R4 | Benches did not print the figures the lock reads | tests/cases/supply.sp, compliance.sp, startup.sp, current.sp, ripple.sp and the command tests/cases/mismatch.py print exactly the figures of the rows; every row has a value in `signoff run signoff/bias.toml` of 2026-12-25 on the schematic; tests/bias_bench.py and tests/mismatch_test.py check them on known netlists | Covered on the schematic |
| R5 | The zero-state figure could not fail | startup.sp holds nbias at 0 V and pbias at VDD through switches and refuses a run where the sinks carry current while held or the nets are missing; with the start-up devices removed (fault startup_removed_zero_state) zero_state_pct reads 0.0004 % and the row fails, in `signoff run signoff/bias.toml` of 2026-12-25 on the schematic | Covered on the schematic |
| R6 | Mismatch judged at tt only | The Monte Carlo rows run at tt, ss_cold_low, fs_cold_low, ff_cold_high and ff_cold_low_rhigh, 50 samples each; the sizing predicts sigma at each and scales it by 300-sample runs (0.66 % worst), and the bench reads 0.70 % worst (out2, ff_cold_low_rhigh) in `signoff run signoff/bias.toml` of 2026-12-26 on the schematic with rails of 20 x 2/8 um; `make mc` reads 0.654 % worst on 300 samples | Covered on the schematic |
| R7 | Pending wildcards hide regressions | signoff/pending names every failing item of signoff/prims.toml and signoff/bias.toml by full key, and prims now has none: every cell is drawn and `signoff run signoff/prims.toml` ends SIGNOFF PASS. Every cell is configured (layout = "" until drawn), every row and goal of both limits files is in a configuration, and every planted fault of the plan is a [[fault]] entry, so signoff itself keeps the list complete. `signoff lock` passes. | Covered, with three limits. Stretch rows and cells with no layout are only noted by signoff, and a pending row under which nothing fails is refused, so they cannot stand there by key. trim, ptat and bias-sg13g2 stay as NAME:* rows because they have no configuration yet. |
| R8 | Supply current has no margin at the fast hot corner | The sizing holds 12 uA at tt and 23 uA worst (tests/sizing_test.py refuses each budget 0.01 uA short); the current bench reads 11.76 uA at tt and 18.64 uA worst (ss_hot_high_rlow) in `signoff run signoff/bias.toml` of 2026-12-25 on the schematic, and 18.64 uA over the 40 crossings | Covered on the schematic |
| R9 | Compliance fails at the fast hot corners if sized at tt | Sink rails of 20 x 2 / 8 um (320 um2) at gm/Id 16.8 at tt (`python3 sizing/op_table.py`), rail VDS over vdsat 2.21 at tt; compliance reads 0.106 % worst in `signoff run signoff/bias.toml` of 2026-12-26 on the schematic with rails of 20 x 2/8 um. For the primitive mir_ws the mirror bench prints rail_vds_over_vdsat, 1.49, 1.73 and 1.30 at its three corners (docs/mirrors.md) | Covered on the schematic |
| R10 | CI budget given on 8 cores and without the faults | docs/budget.md: the clean-clone .ci/run of 2026-12-26 at d70fe95 pinned to two cores (taskset -c 0,1) took 27 min 13 s wall and 47 CPU-minutes, with fourteen cells, the ring and dummy check, the bias block's benches at 14 corners, Monte Carlo at 5 corners, the three rows on 40 samples and its 12 fault entries; `signoff run signoff/bias.toml` took 19 min 14 s of it (16 min 51 s at 73671ab, before the sink rails grew). Fault builds remake only their own cell (`make pair_n`, `make mir_ws_ring`, `make bias-cell`) | Covered for what exists; the layout's DRC, LVS and extraction are still to be measured, and the extracted block is projected over the hour (T5) |
| C1 | No binding row holds the sinks to 5 uA at tt | Our own row sink_current_tt in signoff/bias.toml; 5.048 uA in `signoff run signoff/bias.toml` of 2026-12-25 on the schematic | Covered on the schematic; pending for the extracted block |
| C2 | The mismatch bench has no defined way to read the reference current | tests/cases/mismatch.py sums the drain currents of the PMOS fingers whose drain is on iref (M5c), found by net and type in the hierarchy or the flat netlist, and fails when their width is not M5c's; tests/mismatch_test.py covers a missing finger, a renamed net, an NMOS-only iref and a flat copy (docs/mismatch.md) | Covered |
| C3 | The wide-swing mirror cell does not say what current ib needs | The subcircuit header of every wide-swing mirror and the README state ib = iref/4 (1.25 uA at iref = 5 uA), MWS is sized for it (src/prim/mirror.rs, MWS_SCALE), and the mirror bench feeds ib = 1.25 uA. mirror_ratio is met at tt, ss_cold_low and ff_hot_high on the extracted mir_ws (worst 0.18 %, `signoff run signoff/prims.toml`). The one-device simulation `make review-mws` stands as before | Covered for the primitive; the bias block must feed ib = iref/4 when it is built |
| L1 | The LEF views were discarded by OpenROAD's reader and drew a message from Magic's `lef read`: lef21 3.0.0-pre.2 ends the MACRO line with a semicolon | src/write/lef.rs drops that semicolon (unit tests macro_line_has_no_semicolon, other_lines_keep_their_semicolons); `make check-lef` (tests/lef_readers.py, in `make test`) reads the kit's technology LEF and every built cell's LEF into OpenROAD and into Magic, and fails on its own bad cases (the old MACRO line, a garbled LEF, a missing LEF, a pin missing, another macro name) | Covered for every cell of CELLS in the Makefile: pair_n, pair_p, pair_n_abab, pair_n2, mir_simple_n, mir_cas_n, mir_ws, mir_ws_p, mir_ws_fold, mir_ws_ring, ring_p, rbeta, res_wide, cdec and cap_small, with pins on met1 to met4 |
| H1 | The ratio error of a mirror should agree with a hand calculation | Our own row mirror_hand_check in signoff/prims.toml: the simulated error of out1 of the extracted mir_simple_n over 100 lambda (0.9 V - VGS), lambda from a dc sweep of one finger, within 0.7 to 1.4 at tt (0.9996 in `signoff sim signoff/prims.toml mirror_hand`, docs/mirrors.md). tests/mirror_bench.py shows that half-width outputs put it far outside | Covered |
| S1 | The cascode-halved fault cannot fail row 3 | Each halving fault has an entry for ratio_band_out1 and for compliance, and sink1_cascode_gate shows that compliance can fail (99.98 %); the compliance figures of the halvings are misses (0.107 % and 0.188 %), and with the rails of T4 the halved cascode's band entry misses too (97.34 %), in `signoff run signoff/bias.toml` of 2026-12-26 on the schematic with rails of 20 x 2/8 um | Covered as S1 expects for compliance; the three misses are listed in signoff/pending and recorded in docs/bias.md |
| S2 | The worst corners of the stack and of mismatch were not locked | ss_hot_high_rlow and ff_cold_low_rhigh are corners of every bench run; ss_hot_high_rlow gives the highest current (18.59 uA) and ff_cold_low_rhigh the largest sigma (0.70 %) in `signoff run signoff/bias.toml` of 2026-12-26 on the schematic with rails of 20 x 2/8 um; `make crossings` runs the current, compliance, supply and start-up benches at all 40 crossings (docs/crossings.md) | Covered on the schematic |
| S3 | A 50-sample sigma decides the row by the draw | The rails are sized on 300-sample runs of the mismatch bench (`make mc`, seed 40637, sizing/mismatch_runs.toml), which scale the VT0 prediction by 1.14 to 1.15; the sizing holds the scaled sigma to 1.2 % at every Monte Carlo corner. `make mc` of 2026-12-26 on the rails of 20 x 2/8 um reads 0.654 % worst (ff_cold_low_rhigh) and lost no run (docs/bias.md, Mismatch on 300 samples) | Covered on the schematic |
| S4 | The reference-current rule breaks with a PMOS cascode | The reference fingers are the PMOS ones on iref, which are M5c's here, and the width check reads M5c from the sizing (tests/mismatch_test.py) | Covered |
| F1 | Long L cannot meet row 1 | The block has M2c on vcas and PMOS cascodes on vpc; without them the sizing's candidates read 8 to 20 %/V (docs/sizing.md, run r2-1); the chosen block reads 0.643 %/V worst in `signoff run signoff/bias.toml` of 2026-12-25 on the schematic | Covered on the schematic |
| F2 | The pbias-to-nbias start-up injector latches | MSU3 pulls pbias towards VSS (and MSU4 pulls vpc); row 4 is met at the locked corners in `signoff run signoff/bias.toml` and at all 40 crossings, worst 0.00016 % (`make crossings` of 2026-12-26, docs/crossings.md) | Covered on the schematic |
| B1 | Start-up under mismatch | The rows startup_mismatch, no_zero_state_mismatch and release_margin on 40 samples at the four start-up corners in `signoff run signoff/bias.toml`, and `make mc-startup` with 300 samples and seeds of its own (docs/bias.md, Start-up under mismatch). The four wrong ends of the earlier exploratory runs were not kept and are not reproduced | Covered on the schematic (see M1 to T3) |
| G1 | A ring on a net of its own shorts two ports through the body | A p-tap ring around NMOS taps the same substrate as the cell's own p-taps, and an n-tap ring's well takes in the PMOS wells, so LVS sees the ring and the bulk as one net whatever the labels say. A ring port VSUB beside the bulk B would be two ports on one net. | src/prim/ring.rs puts such a ring on the inner cell's bulk and refuses any other --net (unit test refusals, CLI test ring_refusals_exit_2_and_write_nothing); a ring around a cell with no tap of that body gets a port of its own and refuses a name that is already a port. LVS of mir_ws_ring (p-tap on B around NMOS) and ring_p (n-tap on B around PMOS) in `signoff run signoff/prims.toml` | Covered for the two ring cells; a ring with a port of its own (VSUB, VDD) is drawn by the unit tests but is in no signoff configuration |
| M1 | The start-up lets go below a low state that mismatch makes stable (sample 39 at sf_cold_low read err_20us_pct 94.3 and zero_state_pct 5.65) | Re-run of that sample with signoff's own deck and .spiceinit (2026-12-25): the ramp and the release both settled at the normal 4.09 uA, and the old bench's operating point, which gave I_final, sat on a non-physical state at 72.1 uA a sink with pbias at -0.58 V, so 5.65 % was 4.09 / 72.1. tests/loop_states.py finds no low equilibrium of the loop at that die or at tt without mismatch (docs/bias.md, Start-up under mismatch). The rows startup_mismatch and no_zero_state_mismatch hold row 4 on 40 samples at sf_cold_low, ss_cold_low, ss_hot_low and ff_cold_low_rhigh in `signoff run signoff/bias.toml`; `make mc-startup` runs 300 samples with seeds of its own | Covered on the schematic. The finding was a bench fault of the same kind as M2, not a latch; the start-up was still redesigned (T1) |
| M2 | The start-up bench's I_final can sit on the low equilibrium | tests/cases/startup.sp has no operating point any more: I_final is the settled current of a forced start (T2). tests/bias_bench.py shows that a .nodeset on a low state moves no figure | Covered on the schematic |
| T1 | A release set by two currents that both scale with the core has no threshold and no current at zero | MSU1 stays a pull-up from VDD that exists at zero current; MSU2 senses nbias at M1's length and a third of its W/L, so the threshold is set by that size against MSU1 (sizing/size_bias.py predicts it at every corner; docs/sizing.md compares it with simulation). The bench's release_margin_pct reads the threshold at every locked corner, and `make crossings` at all 40 crossings (docs/bias.md, docs/crossings.md) | Covered on the schematic. The share is a third, not the sixth first tried: at a sixth the threshold reached 52 to 70 % at five crossings and a half-on equilibrium appeared at tt_cold_high_rlow |
| T2 | Proving I_final by op and ramp agreeing turns a real latch into a bench error | The forced start (pbias held at VSS for 2 us, then released) is the anchor; tests/cases/startup_post.py refuses an anchor outside 0.5 to 2 times the sizing's current at the corner (tests/test_startup_post.py covers each edge, a garbled value, a missing line and a missing corner); with the start-up removed the bench still reads about 100 % error and 0 % zero state (tests/bias_bench.py and the faults startup_removed and startup_removed_zero_state) | Covered on the schematic |
| T3 | Forty samples rarely draw a one-in-a-hundred latch | The bench prints release_margin_pct on every sample, and our own row release_margin holds it at the four start-up corners on every one of 40 samples, at least 1.2 %, twice the highest stall current found (no low equilibrium was found). `make mc-startup` (`signoff sim` with seed 52817, 2026-12-26): 1500 of 1500 runs met row 4 and the row, lowest margin 5.27 % (ss_hot_low sample 528170031), no run lost (docs/bias.md) | Covered on the schematic. The early-release faults are judged by our own row release_margin_corners (P3) |
| T4 | Row 2's margins lie within one extracted re-draw | The sink rails are sized on simulated sigma: `make mc` (300 samples at the five Monte Carlo corners, seed 40637) read 1.226 % worst on the rails of 12 x 2/4 um, so the sizing picked 20 x 2/8 um, which read 0.654 % worst and at most 2.01 % for \|mean - 100\| + 3 sigma at ff_cold_low_rhigh (2026-12-26, docs/bias.md, Mismatch on 300 samples). The 16 x 2/4 um rail that the finding names was refused by the sizing: its gm/Id of 18.7 is over R9's 18, and with that ceiling at 19 it predicted row 1 at 1.65 %/V against the 1.5 %/V target, because MWS follows the rail and lowers vcas, the gate of M2c (docs/sizing.md, Sigma against 300 samples). Every binding row is met on the schematic in `signoff run signoff/bias.toml` of 2026-12-26 on the schematic with rails of 20 x 2/8 um, and at all 40 crossings. On the extracted layout (capacitance only), `make mc` with seed 18251 read 0.656 % worst sigma and 2.00 % worst \|mean - 100\| + 3 sigma at ff_cold_low_rhigh, no run lost (2026-12-26, docs/bias.md, Mismatch on 300 samples), and the signoff run of the same day 0.756 % on 50 samples | Covered on the schematic and on the extracted layout; the area estimate rises to about 10000 um2, past the 8000 um2 stretch row, and the drawn block is 27708 um2 (docs/bias.md, Area and Layout) |
| T5 | The fault share cannot hold on the extracted block, and one planned entry cannot be caught | The early-release entries name our own five-run row release_margin_corners instead of the 160-run release_margin; the start-up and compliance benches take the steps their figures need, compared with fine-step runs within the tolerances of docs/bias_benches.md; the halved sink has no sigma entry, and its band entry stays the row-2 catch. `signoff run signoff/bias.toml` took 16 min 51 s on two cores in the clean-clone run at 73671ab (33 min 24 s at 9646570) and 19 min 14 s at d70fe95, whose sink rails have 40 more fingers. docs/budget.md projects the extracted block from the mirror's measured ratio (11.6 times the transient analysis, 1.7 times the rest) | Open: with the layout judged on its extraction (capacitance only) the clean-clone run at 8ca0b9e passed in 33 min 7 s on two cores, inside the hour, but the bias sign-off took 23 min 39 s, over the 18 minutes set for it (docs/budget.md, Measured); resistance is left out of CI (D3) |
| P1 | A die gives no figure: the forced-down ramp's own operating point, with pbias held at its I_final value, can land on the resistor model's second root, and its retry landed there too (sample 47 of `signoff sim signoff/bias.toml startup --schematic --corner ff_cold_low_rhigh --samples 100 --seed 61231`, about one run in 600) | The ramp now continues the forced start in one transient, so no operating point is solved for it, and the two operating points left are solved with s2 held at VSS (tests/cases/startup.sp, docs/bias_benches.md). The same `signoff sim` run gives figures on all 100 samples, sample 47 among them (2026-12-26); `make mc-startup` with seed 52817 lost no run of 1500. tests/bias_bench.py: hints at the operating point that sample 47 landed on move no figure beyond 0.0014 % (startup false root, default and HSPICE mode), and a run that leaves the rails twice is an error (startup outside the rails) | Covered on the schematic. The root is not shut out: five of the 1500 runs needed the bench's retry, and a harder push on the four-segment resistor of the test sizing ends as an error (startup strong push, a listed miss) |
| P2 | The 300-sample runner replayed signoff's decks with other seeds and kept its own copy of signoff's rules for voiding a run | `make mc-startup` calls `signoff sim ... --samples 300 --seed 52817 --out build/mc_startup`, and tests/startup_table.py only reads the run's spec/values.csv and run folders (tests/test_startup_table.py: a missing or garbled file or line, a miss of each row in either order and just past each limit, lost runs). tests/mc_startup.py is removed | Covered |
| P3 | The early-release fault is no defect: the old MSU2 lets go at 1.9 % and up, above the 1.2 % floor, and row 4 alone does not see a start-up that lets go under the stall current | The fault startup_release_below_stall draws MSU2 at W/L 160 and is judged by our own row release_margin_corners (release_margin_pct without mismatch at the four start-up corners and tt, at least 1.2 %); it lets go at 0.14 to 0.31 %, under the stall current of each of those corners (`signoff sim` of a patched copy, 2026-12-26; the W/L 80 of the first patch read 0.27 to 0.62 % once the rails were resized). startup_early_release names the same row and stays a listed miss (2.37 to 4.02 %) | Covered on the schematic; the stall currents were found on the rails of 12 x 2/4 um and not again |
| L2 | signoff's LVS extracts the layout flat, so the plan's hierarchy needs only the same devices, nets and ports on both sides (the review found no certain fault in the layout plan) | The top cell bias places the eleven cells of the netlist as GDS structures of the same names and adds only routing, rings, pins and labels; `signoff run signoff/bias.toml` runs DRC, flat LVS, extraction and LEF on it in CI and judges every row on the extracted layout (2026-12-26: pass, bias.area_um2 = 27708, every binding row met but area). The fault metal_short joins two trunks and LVS catches it; spacing_cut draws a met3 spur 0.15 um from a trunk and DRC catches it. src/blocks/bias.rs tests block_layout_places_every_part_once, block_pins_sit_on_its_lower_edge_and_probes_are_labelled and block_metal_of_two_nets_never_touches | Covered; area is missed and pending |
| D1 | A block's rings guard only their own region, and a MIM's via3 lands on its top plate | checks/rings_dummies.py read every cell of the block as inside both rings, and joined a MIM's plates through via3 into met3, which put pbias and VDD on one net. Rings may now name the area they guard (area_um), and via3 over capm connects only to met4. tests/test_rings_dummies.py: a ring with an area passes with a second row outside it, fails when cut, fails when its area holds no cells, refuses five garbled areas, and keeps a MIM's plates apart while a bare via3 still joins met3 and met4. `make check-rings` on the block: 2 rings closed, 18 rows with their dummies; the fault ring_opened of signoff/bias.toml says open | Covered |
| D2 | Folding the rows reorders the netlist, and an operating point then found the resistor model's second root | With the sink, PMOS mirror, core and MSU1 rows folded, the current and ripple benches of tests/bias_bench.py failed on the test sizing with an overflow in the resistor's expression. The operating-point benches now also start s2 near 0.06 V (docs/bias_benches.md); tests/bias_bench.py passes again, and `signoff sim` of the current, supply, compliance and ripple benches on the schematic at every corner gave the figures of the runs before the change (supply current 18.59 uA, line regulation 0.534 %/V, compliance 0.106 %, ripple 0.694 % worst) | Covered on the schematic; the hint narrows the root and does not remove it, as in the start-up bench |
| D3 | The extracted block's RC netlist does not fit CI's hour | Magic's RC extraction of the block holds 64425 resistors on 2008 nodes, most of them tap and well meshes of 1 kOhm to 1e14 Ohm; one operating point of the current bench took 390 s on it, against 1.3 s on the schematic. Reduced by extract/reduce_rc.py (tests/test_reduce_rc.py) to 3594 resistors it took 18 s, and with capacitance only 3.9 s. At tt, resistance moved the sink currents by 0.17 % and their spread by 0.018 % (docs/budget.md, The extracted block) | Open for resistance in CI: signoff/bias.toml extracts capacitance only. A run outside CI on the reduced RC netlist (17830 resistors, docs/bias.md, Rows on the RC extraction, 2026-12-26) met every binding row it ran at the 14 corners and the mismatch rows, with the sink currents 0.17 % lower; the start-up rows under mismatch were not run on it |
| E1 | The signed-off netlist merges parallel fingers, which could misstate mismatch or lose capacitance | extract/merge_parallel.py sets m and mult to each group's count, so the kit divides the instance's threshold mismatch by sqrt(l w mult), and keeps every capacitance; signoff's pex check matches it to the schematic and reads all of Magic's 3033 fF; tests/test_merge_parallel.py (20 cases). Against Magic's netlist of the same layout (docs/bias.md, The netlist that is signed off, 2026-12-26): every figure at the 14 corners within 0.06 %, `make mc` with the same seed 2.8 % lower in mean sigma (about half a standard error of the difference), `make mc-startup` 1500 of 1500 met with the lowest release margin 5.07 % against 5.06 % | Covered by the recorded runs; CI runs the pex match and the unit tests, not the comparison |
| E2 | The current, supply, compliance and ripple benches printed figures from the resistor model's second root: on Magic's netlist of the block with sink 1 halved, compliance at ss_cold_low_rlow read 0.270 % with s2 at 1.53e8 V, and that figure stood in the fault's pending row | Each of the four decks checks nbias, pbias, vcas, iref and s2 after every analysis and prints an Error line past 0.3 V outside the rails; the same run now ends in that error (docs/bias_benches.md). tests/bias_bench.py: each deck with a bound on nbias that every run crosses is refused | Covered for detection; no CI case lands on the root, and a die that lands there fails its row instead of giving a figure |
| K1 | The datasheet gave its hot and cold currents as the block's, though ngspice holds the body of res_xhigh_po flat over temperature | The datasheet's Operating conditions and Temperature sections (tools/datasheet.py) say R is flat | Covered in the text; figures unchanged |
| K2 | The top contact slot of every res_xhigh_po segment stood flush with the end of its poly, so NPC enclosed it by 0.095 um (licon.15 asks 0.1 um) in rbeta, res_wide and the block; signoff's KLayout deck has no licon.15, and Magic reads the terminal as one contact area | The slot now stands 0.08 um in from the end, as at the bottom (src/prim/res.rs). Unit test slots_sit_inside_poly_and_npc_at_both_ends holds every slot of four arrays to licon.8 and licon.15; tests/kit_rules.rs reads licon.15's 0.1 um from the kit's full KLayout deck; `make check-contacts` (checks/poly_contacts.py, in CI) checks NPC around every contact on poly of every built cell and the block, with its failing cases in tests/test_poly_contacts.py | Covered; the extracted netlist of the block came out byte-identical |
