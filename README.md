# TONMIR

TONMIR is a Rust library and command-line tool that draws analog layout primitives for the SkyWater
SKY130 process and writes each cell four ways: a GDS layout, a LEF abstract, a SPICE subcircuit with the
kit's device names, and an intent file that lists the matched groups, their finger order and the dummies
that were asked for. The first block to be built from these primitives is a constant-gm beta-multiplier
reference (K = 4) feeding four 5 uA wide-swing cascode sinks.

Today the library draws MOS pairs on one or two rows (ABAB, ABBA, and ABBA over BAAB), current mirrors
of three kinds (simple, cascode and wide-swing cascode), each with end dummies and body taps, segmented
res_xhigh_po arrays, cap_mim_m3_1 arrays, and p-tap and n-tap guard rings around any of them. The bias
block follows. Everything that is not built or not met yet is listed in signoff/pending.

## Set-up on a fresh machine

| command | what it does |
|---|---|
| `make bias` | the main job: draws the bias block from the committed sizing (sizing/bias.toml), runs `signoff run signoff/bias.toml` on it at every locked corner and in Monte Carlo, and prints the table of rows and signoff/pending. Every row is judged on the extracted layout. |
| `make datasheet` | writes docs/datasheet.md and its figures (docs/figures/datasheet_*.png) from the sign-off run in build/signoff/bias and five `signoff sim` runs of signoff/datasheet.toml, with /usr/bin/python3 and matplotlib (not run in CI) |
| `make release-check` | runs `signoff run signoff/bias.toml --release` on a freshly drawn and extracted block, lists the rows of signoff/pending, and fails unless signoff ends SIGNOFF PASS and signoff/pending holds no row, because no release is cut while a row stands (not run in CI) |
| `make test` | builds the crate and runs its unit and command-line tests, the check of every rule value against the kit's decks, the checks of the pair, mirror, resistor, capacitor, bias and mismatch benches on stand-in and generated netlists, the checks of the sizing against ngspice, the pytest cases of the ring and dummy check, of the NPC check, of the start-up bench's post script, of the loop-state runner, of the two 300-sample table scripts, of the area estimate, of the RC reduction, of the finger merge, of the crossings' table script, of the release check and of the datasheet script, the crossings' self-test and the check that signoff/crossings.toml is up to date, `make check-rings`, `make check-contacts`, `make check-lef` and `make check-xschem` (below) |

CI (.ci/run) calls `make test`, builds every cell, the block and its merged netlist from source with `make cells bias-cell`, runs `make check-rings` and
`make check-contacts`, `signoff run signoff/prims.toml` and `signoff run signoff/bias.toml`, and prints signoff/pending.

## Tools

| tool | used for |
|---|---|
| Rust 1.95 (cargo) | the crate; crates come from crates.io |
| GNU make, patch | the build, and the planted faults that signoff applies to a copy |
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction, LEF, the benches and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off. |
| Magic, netgen, KLayout, ngspice | run by signoff |
| OpenROAD | reads every built LEF in `make check-lef` |
| xschem 3.4.7 | the block's symbol and testbench (xschem/), netlisted without a display in `make check-xschem` |
| Python 3.11 with numpy | the sizing scripts (sizing/) and the test scripts of the benches |
| KLayout's Python module ($PYTHON_EXE) | the ring and dummy check, checks/rings_dummies.py, and the NPC check, checks/poly_contacts.py |
| pytest (Debian's python3-pytest) | the tests of those checks, tests/test_rings_dummies.py and tests/test_poly_contacts.py |
| Debian's python3-matplotlib (/usr/bin/python3) | the datasheet's figures, tools/datasheet.py |
| the SKY130 kit at $PDK_ROOT (sky130A) | models, DRC decks and Magic's technology file |

The crates gds21 and lef21 are used at version 3.0.0-pre.2, as served by crates.io.

## Drawing a pair

```
tonmir pair --dev nfet_01v8 --w 2 --l 1 --fingers 4 --pattern ABBA --dummies 1 --out build/pair_n
```

This writes build/pair_n/pair_n.gds, pair_n.lef, pair_n.spice and pair_n.intent.json. The LEF is tested with
OpenROAD's reader (`openroad -no_init -exit`, after the kit's sky130_fd_sc_hd__nom.tlef) and with Magic's
`lef read`: `make check-lef` (tests/lef_readers.py) fails on any message from either and on a pin count
other than the subcircuit's port count. The cell name is
the last part of --out, and the folder belongs to the cell: the views are written into a temporary
folder beside it and the whole folder is renamed into place only when all four are complete. A refused
run exits with status 2, names the parameter, the value and the rule, and writes nothing.

`--fingers` is the finger count of each device. Each pattern letter is a unit of two fingers with the
source outside, so `--fingers 4 --pattern ABBA` draws eight matched fingers plus the dummies. The same
cell from Rust:

```rust
use tonmir::{um, Dev, Pair};

let drawn = Pair::new(Dev::Nfet01v8, um(2.0), um(1.0), 4, "ABBA")
    .with_dummies(1)
    .draw("pair_n")?;
tonmir::write::write_views(&drawn, std::path::Path::new("build/pair_n"))?;
```

| port | layer | function |
|---|---|---|
| DA, DB | met2 | drains of A and B |
| GA, GB | met1 | gates of A and B |
| S | met2 | common source |
| B | met1 | bulk, on the body tap (p-tap for NMOS, n-tap in the n-well for PMOS) |

With `--rows 2` the pattern is the first row and the second row has A and B swapped, so
`--fingers 8 --pattern ABBA --rows 2` gives ABBA over BAAB with four fingers of each device in each row.
The rows are joined by a channel of met3 tracks on their left, one track a net, and every port is on its
track in met3 (`Pair::with_rows(2)` in Rust).

## Drawing a mirror

```
tonmir mirror --kind wide-swing --dev nfet_01v8 --ratio 1:1:1:1:1 --l 1 --dummies 1 --out build/mir_ws
```

`--kind` is simple, cascode or wide-swing, and `--dev` an NMOS or PMOS device of the kit. The first
entry of `--ratio` is the reference and each further entry an output, each from 1 to 16. Every device
has four fingers for each unit of its entry, W = 2 um a finger unless `--w` says otherwise. The rail
devices share one row in common-centroid order, the cascodes sit on a second row with diffusion breaks
between devices, and MWS of the wide-swing kind on a third. From Rust:

```rust
use tonmir::{um, Dev, Mirror, Ratio};

let drawn = Mirror::wide_swing(Dev::Nfet01v8, Ratio::new(&[1, 1, 1, 1, 1]), um(1.0))
    .with_dummies(1)?
    .draw("mir_ws")?;
```

The mirrors are designed for iref = 5 uA and, in the wide-swing kind, ib = 1.25 uA (iref/4), which MWS
is sized for. The subcircuit header states both. All ports are on met3.

| port | kinds | function |
|---|---|---|
| iref | all | reference input (current into it for NMOS, out of it for PMOS) |
| ib | wide-swing | bias of the cascode gates, through the diode MWS |
| out1 to outN | all | outputs, one a ratio entry after the first |
| VSS or VDD | all | the rail of the sources (VSS for NMOS, VDD for PMOS) |
| B | all | bulk and the gates of the dummies |

A long rail row can be folded with `--rail-rows N` (`Mirror::with_rail_rows` in Rust), which splits the
rail devices over N stacked rows. Every rail device has the same number of two-finger units in each row,
so N must divide each device's unit count. Each row is in the same common-centroid order as the single
row, with the dummies at both ends, and every second row is the mirror image of the one below. Several
devices with an odd share of units in each row (one unit of each, say) are then balanced over each pair
of rows, which needs an even N. The cascodes and MWS keep their rows. For example,

```
tonmir mirror --kind wide-swing --dev nfet_01v8 --ratio 1:1:1:1:1 --l 1 --dummies 1 --rail-rows 2 --out build/mir_ws_fold
```

draws M1 M2_1 M2_2 M2_3 M2_4 over M2_4 M2_3 M2_2 M2_1 M1, two fingers of each device a row.

A ratio with fewer than two entries, an entry outside 1 to 16, more than 16 outputs or a ratio that is
not whole numbers parted by colons is refused like any other parameter. docs/mirrors.md describes the
kinds, the sizing of MWS and the figures of the benches.

The following are refused: L below 0.30 um for any device of an analog cell (twice the 0.15 um process
minimum), L below 0.35 um for pfet_01v8_lvt, an unknown device name, a finger count that is odd or
outside 2 to 64, a pattern with letters other than A and B or with the wrong unit count, W or L off
the 5 nm grid or outside the kit's model range, and a cell name that is not a plain identifier.

## Drawing the passive arrays

```
tonmir res --dev res_xhigh_po --squares 20 --segments 4 --dummies 2 --out build/rbeta
tonmir cap --dev cap_mim_m3_1 --units 4 --out build/cdec
```

The resistor array is a row of equal vertical segments joined in series on li1, alternately at the top
and the bottom, from port r0 to port r1, with `--dummies` dummy segments at each end and a p-tap strip
below (port B). `--squares` is the total of the series segments and `--w` one of the kit's widths
(0.35, the default, 0.69, 1.41, 2.85 or 5.73 um). Each segment is squares x w / segments long, which
must land on the 5 nm grid and lie between 0.5 and 100 um. The dummies have both ends and the body on B.

The MIM array is a near-square grid of `--units` square units of side `--unit` (2 to 30 um, 11 um by
default) on one met3 bottom plate (port bot, on a strip left of the array) under one met4 top plate (port
top), joined to every unit through via3. docs/passives.md has the hand values that the benches compare
the extracted R and C with.

| cell port | layer | function |
|---|---|---|
| r0, r1 | met1 | ends of the resistor chain |
| B | met1 | p-tap, substrate and dummies |
| top | met4 | top plates |
| bot | met3 | bottom plates |

## Drawing a guard ring

```
tonmir ring --kind ptap --around build/mir_ws --out build/mir_ws_ring
```

reads the cell in build/mir_ws and draws it inside a closed ring of tap, contacted on li1 and met1 all
the way round. `--kind ntap` draws an n-tap ring in an n-well that also covers the inner cell, which
must then hold only PMOS devices. Where the ring taps the same body as the inner cell (a p-tap ring
around NMOS, an n-tap ring around PMOS) it is on the inner cell's bulk net, and the ports are the inner
cell's. Otherwise the ring's net is a new port, VSUB or VDD unless `--net` names it. A missing, empty or
garbled `--around` folder is refused with status 2. From Rust, `Ring::new(RingKind::Ptap).around(&drawn,
"mir_ws_ring")` takes a drawn cell. docs/primitives.md gives the ring's layout.

`make check-rings` runs checks/rings_dummies.py on every built cell. It proves from KLayout's
connectivity that each ring of the intent file is one closed loop in tap, li1 and met1 around the
cell, and that each matched row has its dummies at both ends, gates on the bulk and no dummy joining
two nets.

`make check-contacts` runs checks/poly_contacts.py on every built cell. It fails where NPC encloses a
contact on poly by less than 0.1 um (licon.15), or not at all, and names the count and the places.
signoff's KLayout deck has no such rule, and Magic reads a res_xhigh_po terminal as one contact area
whatever slots it holds, so neither sees a misplaced slot there.

`make bench` times the drawing of every cell of the README's commands and of a pair of 64 fingers a
device, beside the kit's own Magic generator drawing one nfet_01v8 (docs/budget.md). It is a
benchmark, not a test, and CI does not run it.

## Layout of a MOS row

The row is described in docs/primitives.md. In short, every finger carries its own source and drain
net, a strip is shared only between equal nets, and a diffusion break with a dummy on each side parts
any others. Dummies have the gate on the bulk and both diffusions on the net they abut. Each dummy is
listed in the SPICE subcircuit (XDUM), so LVS checks how it is tied off.

## The bias block

```
make bias
```

draws the block with

```
tonmir bias --sizing sizing/bias.toml --out build/bias
```

which writes bias.gds, bias.lef, bias.spice and bias.intent.json, signs it off with `signoff run
signoff/bias.toml` and prints the table of rows and signoff/pending. signoff holds the layout to DRC,
LVS and LEF and judges every row on the extracted layout, with capacitance only. `make bias-cell` also
runs signoff's extraction of the layout (`signoff extract signoff/bias-magic.toml bias`) and
extract/merge_parallel.py, which joins its 314 parallel fingers into 61 kit instances with m and mult,
and signoff/bias.toml simulates that netlist, which signoff holds to the schematic and to Magic's
capacitance (docs/budget.md, The merged netlist). `make bias-layout` draws the block alone. The sizing
file is written by `python3 sizing/size_bias.py` from the gm/Id tables of `python3 sizing/gmid.py`
(docs/sizing.md), and both are committed. docs/bias.md describes the block and its figures, and
`make crossings` runs four of its benches on the extracted block at all 40 crossings of the
specification's ranges, through `signoff sim` with signoff/crossings.toml, which `python3
tests/crossings.py --write-config` generates from the locked corners (docs/crossings.md). `make mc-startup` runs the start-up bench on 300 Monte Carlo samples at each of
the four start-up corners and tt through `signoff sim`, with a seed of its own, and tests/startup_table.py
turns the run into the table of docs/bias.md. `make mc` does the same for the mismatch bench at its
five corners (tests/mismatch_table.py), and sizing/mismatch_runs.toml keeps its sigma figures, which
scale the sizing's prediction. `tests/loop_states.py` lists the loop's equilibria and stall current for
one die (docs/bias.md, Start-up under mismatch). None of these runs in CI. `python3 sizing/area.py`
estimates the block's area from the sizing, and `make floorplan` redraws the picture of the layout in
docs/bias.md from the GDS.

## Placing the block in xschem

xschem/bias.sym is the block's symbol. It netlists as an instance of the subcircuit bias with its pins
in the subcircuit's order, and it adds the `.include` of build/bias/bias.spice (written by `make
bias-layout`) to every netlist that uses it, so a schematic needs only the kit's models. Add xschem/ to
your XSCHEM_LIBRARY_PATH rather than copying the symbol, because the include path is relative to the
symbol's own folder.

| pin | direction | function |
|---|---|---|
| VDD | inout | 1.8 V supply |
| VSS | inout | ground |
| out1 to out4 | out | 5 uA current sinks, 0.4 to 1.4 V |

xschem/bias_tb.sch is its testbench. VDD is fed at 1.8 V through the ammeter Vidd, and each output is
held at 0.9 V by its own source through a 0 V ammeter. It takes the tt models from $PDK_ROOT and prints
idd_ua and iout1_ua to iout4_ua after an operating point. Start xschem in xschem/ (it reads
xschem/xschemrc there) or pass `--rcfile xschem/xschemrc`; netlists go to build/xschem/simulations.
`make check-xschem` (tests/xschem_test.py) netlists it with `xschem -x -q -n -s`, runs it in ngspice on
one thread, and requires every sink at 4.5 to 5.5 uA and the supply current at 5 to 35 uA. Its run of
2026-12-26 on the schematic read 11.7383 uA from VDD and 5.03937 uA in each sink.

## Sign-off

| configuration | cells |
|---|---|
| signoff/prims.toml | pair_n, pair_p, pair_n_abab, pair_n2, mir_simple_n, mir_cas_n, mir_ws, mir_ws_p, mir_ws_fold, mir_ws_ring, ring_p, rbeta, res_wide, cdec and cap_small, and the planted faults of the generators. It ends SIGNOFF PASS. |
| signoff/bias.toml | the bias block: DRC, LVS and LEF of its layout, five testbenches at 14 corners and a Monte Carlo bench at 5 corners on the extracted layout, and the planted faults of the circuit and the layout |
| signoff/bias-magic.toml | the block's layout and schematic alone, for `signoff extract` in `make bias-cell`; never run as a sign-off |
| signoff/datasheet.toml | the block, its current and mismatch benches and the three curve decks, and the five processes at 1.8 V and 27 C, for `make datasheet`; never run as a sign-off |
| signoff/crossings.toml | the block and four of its benches at the 40 crossings, for `make crossings` (generated by tests/crossings.py); never run as a sign-off |

Each configuration includes its copy of the locked limits (signoff/*.limits.toml). `make lock` renews
the copies. The review findings and what covers each of them are in docs/review.md, and the CI time
budget is in docs/budget.md.
