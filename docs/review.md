# Design review findings

Each finding of the design reviews of the plan has one row here, with the test or run that covers it
and its state. R1 to R10 come from the first review, C1 to C3 from the second, and L1 from a run of the README's
commands read into other tools. "Covered" means the
named tests or runs exist and pass in CI. "Open" means nothing covers the finding yet, and the part it
concerns stands in signoff/pending.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | Shared diffusion joins nets | Unit tests in src/prim/mos.rs: joining_strip_is_refused_with_position, dummy_on_two_nets_is_refused, dummy_gate_off_bulk_is_refused, gate_on_a_strip_net_is_refused, different_sources_break_with_dummies, no_conductor_carries_two_nets. LVS in `signoff run signoff/prims.toml` on pair_n and pair_p (ABBA) and pair_n_abab (ABAB), each with one dummy at each end. | Covered, with one change to the plan: signoff's LVS did not drop our dummies (gate on B, drain and source on S) as shorted devices, so the subcircuits list every dummy (XDUM) and LVS matches them device for device. |
| R2 | Row 1 out of reach with short, uncascoded devices | nothing yet (sizing script) | Open |
| R3 | A sink halved as a whole cannot fail row 3 or the sigma rows | nothing yet; the faults sink1_halved and sink1_cascode_halved are entries of signoff/bias.toml without patches | Open |
| R4 | Benches did not print the figures the lock reads | nothing yet (bias benches) | Open |
| R5 | The zero-state figure could not fail | nothing yet (start-up bench); the two start-up fault entries are in signoff/bias.toml | Open |
| R6 | Mismatch judged at tt only | nothing yet; the Monte Carlo rows of the locked limits name tt and the three cold corners | Open |
| R7 | Pending wildcards hide regressions | signoff/pending names every failing item of signoff/prims.toml and signoff/bias.toml by full key. Every cell is configured (layout = "" until drawn), every row and goal of both limits files is in a configuration, and every planted fault of the plan is a [[fault]] entry, so signoff itself keeps the list complete. `signoff lock` passes. | Covered, with three limits. Stretch rows and cells with no layout are only noted by signoff, and a pending row under which nothing fails is refused, so they cannot stand there by key. trim, ptat and bias-sg13g2 stay as NAME:* rows because they have no configuration yet. |
| R8 | Supply current has no margin at the fast hot corner | nothing yet (sizing, current bench) | Open |
| R9 | Compliance fails at the fast hot corners if sized at tt | nothing yet (sizing, compliance bench) | Open |
| R10 | CI budget given on 8 cores and without the faults | docs/budget.md: one .ci/run timed pinned to two cores. Fault builds remake only pair_n (`make pair_n`). The pair bench has `minutes = 1`, which covers three times its run. | Covered for what exists. The table is to be measured again once the bias benches and faults exist. |
| C1 | No binding row holds the sinks to 5 uA at tt | Our own row sink_current_tt in signoff/bias.toml (each extracted sink within 10 % of 5 uA at tt, 1.8 V, 0.9 V out); the rule is in docs/bias.md | Not built yet: bias:spec:sink_current_tt is pending |
| C2 | The mismatch bench has no defined way to read the reference current | The rule in docs/bias.md: iref is labelled, and the bench sums M5's fingers found by their drain on iref and fails when their width is not M5's | Not built yet: the reasons of bias:spec:mismatch_out1 to 4 in signoff/pending name it |
| C3 | The wide-swing mirror cell does not say what current ib needs | The rule in docs/bias.md (ib = iref/4 for every wide-swing mirror, stated in the subcircuit header and README, used by the mirror bench), with a one-device simulation at tt (`make review-mws`) | Not built yet: the reason of prims:spec:mirror_ratio in signoff/pending names it |
| L1 | The LEF views were discarded by OpenROAD's reader and drew a message from Magic's `lef read`: lef21 3.0.0-pre.2 ends the MACRO line with a semicolon | src/write/lef.rs drops that semicolon (unit tests macro_line_has_no_semicolon, other_lines_keep_their_semicolons); `make check-lef` (tests/lef_readers.py, in `make test`) reads the kit's technology LEF and every built cell's LEF into OpenROAD and into Magic, and fails on its own bad cases (the old MACRO line, a garbled LEF, a missing LEF, a pin missing, another macro name) | Covered for pair_n, pair_p and pair_n_abab; every new cell is added to CELLS in the Makefile and so to the check |
