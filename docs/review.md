# Design review findings

Each finding of the design reviews of the plan has one row here, with the test or run that covers it
and its state. R1 to R10 come from the first review, C1 to C3 from the second, and L1 from a run of the README's
commands read into other tools. H1 is a hand check that came with the mirrors. "Covered" means the
named tests or runs exist and pass in CI. "Open" means nothing covers the finding yet, and the part it
concerns stands in signoff/pending.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | Shared diffusion joins nets | Unit tests in src/prim/mos.rs: joining_strip_is_refused_with_position, dummy_on_two_nets_is_refused, dummy_gate_off_bulk_is_refused, gate_on_a_strip_net_is_refused, different_sources_break_with_dummies, no_conductor_carries_two_nets, lone_gate_bus_keeps_the_tap_clear_of_poly_contacts; in src/prim/mirror.rs wide_swing_nets and cascode_and_simple_nets (every finger's nets in the netlist). LVS and DRC in `signoff run signoff/prims.toml` on pair_n, pair_p, pair_n_abab, the two-row pair_n2, and the mirrors mir_simple_n, mir_cas_n, mir_ws and mir_ws_p, whose cascode rows share no net between devices and are parted by diffusion breaks with a dummy on each side. | Covered, with one change to the plan: signoff's LVS did not drop our dummies (gate on B, drain and source on S) as shorted devices, so the subcircuits list every dummy (XDUM) and LVS matches them device for device. A diode-connected device (M1 of the simple mirror, M3 of the cascode mirror, MWS) is allowed only where the mirror names the net as joined outside the row; the row check still refuses a gate on a strip net otherwise. |
| R2 | Row 1 out of reach with short, uncascoded devices | nothing yet (sizing script) | Open |
| R3 | A sink halved as a whole cannot fail row 3 or the sigma rows | For the primitive only: tests/mirror_bench.py shows that the mirror bench reads an output 2 % wider than the reference as a 2.03 % error on that output alone (out2 and out4). The bias faults sink1_halved and sink1_cascode_halved are entries of signoff/bias.toml without patches | Open for the bias block |
| R4 | Benches did not print the figures the lock reads | nothing yet (bias benches) | Open |
| R5 | The zero-state figure could not fail | nothing yet (start-up bench); the two start-up fault entries are in signoff/bias.toml | Open |
| R6 | Mismatch judged at tt only | nothing yet; the Monte Carlo rows of the locked limits name tt and the three cold corners | Open |
| R7 | Pending wildcards hide regressions | signoff/pending names every failing item of signoff/prims.toml and signoff/bias.toml by full key. Every cell is configured (layout = "" until drawn), every row and goal of both limits files is in a configuration, and every planted fault of the plan is a [[fault]] entry, so signoff itself keeps the list complete. `signoff lock` passes. | Covered, with three limits. Stretch rows and cells with no layout are only noted by signoff, and a pending row under which nothing fails is refused, so they cannot stand there by key. trim, ptat and bias-sg13g2 stay as NAME:* rows because they have no configuration yet. |
| R8 | Supply current has no margin at the fast hot corner | nothing yet (sizing, current bench) | Open |
| R9 | Compliance fails at the fast hot corners if sized at tt | For the primitive mir_ws (W = 2 um, L = 1 um, 5 uA): the mirror bench prints rail_vds_over_vdsat, 1.49 at tt, 1.73 at ss_cold_low and 1.30 at ff_hot_high (`signoff sim signoff/prims.toml mirror`, docs/mirrors.md), with MWS at (W/L) of M1 over 40. The bias block's sinks are not sized yet (sizing script, compliance bench) | Open for the bias block; the primitive meets about 1.2 at every locked corner |
| R10 | CI budget given on 8 cores and without the faults | docs/budget.md: one .ci/run timed pinned to two cores. Fault builds remake only pair_n (`make pair_n`). The pair bench has `minutes = 1`, which covers three times its run. | Covered for what exists. The table is to be measured again once the bias benches and faults exist. |
| C1 | No binding row holds the sinks to 5 uA at tt | Our own row sink_current_tt in signoff/bias.toml (each extracted sink within 10 % of 5 uA at tt, 1.8 V, 0.9 V out); the rule is in docs/bias.md | Not built yet: bias:spec:sink_current_tt is pending |
| C2 | The mismatch bench has no defined way to read the reference current | The rule in docs/bias.md: iref is labelled, and the bench sums M5's fingers found by their drain on iref and fails when their width is not M5's | Not built yet: the reasons of bias:spec:mismatch_out1 to 4 in signoff/pending name it |
| C3 | The wide-swing mirror cell does not say what current ib needs | The subcircuit header of every wide-swing mirror and the README state ib = iref/4 (1.25 uA at iref = 5 uA), MWS is sized for it (src/prim/mirror.rs, MWS_SCALE), and the mirror bench feeds ib = 1.25 uA. mirror_ratio is met at tt, ss_cold_low and ff_hot_high on the extracted mir_ws (worst 0.18 %, `signoff run signoff/prims.toml`). The one-device simulation `make review-mws` stands as before | Covered for the primitive; the bias block must feed ib = iref/4 when it is built |
| L1 | The LEF views were discarded by OpenROAD's reader and drew a message from Magic's `lef read`: lef21 3.0.0-pre.2 ends the MACRO line with a semicolon | src/write/lef.rs drops that semicolon (unit tests macro_line_has_no_semicolon, other_lines_keep_their_semicolons); `make check-lef` (tests/lef_readers.py, in `make test`) reads the kit's technology LEF and every built cell's LEF into OpenROAD and into Magic, and fails on its own bad cases (the old MACRO line, a garbled LEF, a missing LEF, a pin missing, another macro name) | Covered for every cell of CELLS in the Makefile: pair_n, pair_p, pair_n_abab, pair_n2, mir_simple_n, mir_cas_n, mir_ws and mir_ws_p, the last five with their pins on met3 |
| H1 | The ratio error of a mirror should agree with a hand calculation | Our own row mirror_hand_check in signoff/prims.toml: the simulated error of out1 of the extracted mir_simple_n over 100 lambda (0.9 V - VGS), lambda from a dc sweep of one finger, within 0.7 to 1.4 at tt (0.9996 in `signoff sim signoff/prims.toml mirror_hand`, docs/mirrors.md). tests/mirror_bench.py shows that half-width outputs put it far outside | Covered |
