# Passive arrays

The library draws two passive arrays. rbeta is a res_xhigh_po resistor built from equal segments in
series, and cdec is a cap_mim_m3_1 capacitor built from equal square units in parallel. Each cell
comes with an intent file (build/CELL/CELL.intent.json) that records what was asked of the generator,
and each has a testbench that compares the extracted value with a hand value worked from that intent
and the PDK's typical model values. The rows res_value and cap_value allow 10 % at tt.

## rbeta

`tonmir res --dev res_xhigh_po --squares 20 --segments 4 --dummies 2 --out build/rbeta` draws 20
squares of W = 0.35 um as four segments of L = 20 x 0.35 / 4 = 1.75 um, joined in series from r0 to
r1. Every segment is a kit device whose model name carries the width (sky130_fd_pr__res_xhigh_po_0p35
for 0.35 um, _1p41 for 1.41 um), and its drawn body between the two contact heads is exactly L long.
Two dummy segments (XRDUM) are placed at each end of the row with both heads and the body on B. The
kit widths are 0.35, 0.69, 1.41, 2.85 and 5.73 um.

| port | function |
|---|---|
| r0 | first end of the chain |
| r1 | second end of the chain |
| B | body terminal of every segment, and every terminal of the dummies |

The post script reads w_um, squares, segments and segment_l_um from the intent. It refuses an intent
whose segment_l_um differs from squares x w_um / segments by more than one 5 nm grid step, and a width
that is not a kit width.

### Hand value

With the typical corner of the combined library, ngspice runs every segment as two heads and a body in
series. For a segment of drawn width W and length L (in um):

    W' = W - 0.056 - 0.0672 max(0.69 - W, 0)
    R_segment = 2000 (L - 0.0592) / W' + 2 x 188.2 / (W' + 1.41)
    R_hand = segments x R_segment

The first term is the body at the sheet resistance of 2000 ohm/sq. The model trims 0.0592 um from the
length and 0.056 um from the width, and below 0.69 um it removes a further slice for current
crowding. The second term is the two heads. The sheet resistance, the head factor and the poly CD
term come from the corner's parameter files, the constants from the model itself (table below).

For rbeta, W' = 0.2712 um, so each segment has a body of 12471.2 ohm and two heads of 111.95 ohm,
12695.1 ohm in all, and R_hand = 50780.5 ohm. Note that the plain 20 squares x 2000 ohm = 40 kohm is
21 % low. The narrow segments lose so much width to the edge offsets that a drawn square of 0.35 um
is worth 2582 ohm.

| kit width (um) | W' (um) | one head (ohm) | ohm per drawn square |
|---|---|---|---|
| 0.35 | 0.2712 | 111.95 | 2581.6 |
| 0.69 | 0.6340 | 92.07 | 2176.7 |
| 1.41 | 1.3540 | 68.09 | 2082.7 |
| 2.85 | 2.7940 | 44.77 | 2040.1 |
| 5.73 | 5.6740 | 26.57 | 2019.7 |

The older base model in the reference SPICE library of the PDK (R = 2000 L / W plus one contact term
of -46.62 / W^2 + 331.73 / W + 20.576 for both ends) gives 42351 ohm for rbeta. That is 17 % under
what ngspice computes with the library that sign-off loads, so it must not be used for the hand value.

The typical values are the models' values at their nominal 25 C. At 27 C ngspice moves a segment by
only 0.2 ohm, which is the heads alone. The body is a voltage-dependent resistor, and ngspice does not
apply the body's temperature coefficients to it.

### Testbench

r0 is held at 1 % of VDD (18 mV), and r1 and B at ground, with r1 through a 0 V source. The bench
prints r_ohm = V(r0) / I(r1), so current that leaks to B is not counted. The drive is kept small
because the kit's body and head resistances rise with the voltage across them. At 18 mV over four
segments that effect stays below 0.01 %. The post script then prints r_hand_ohm and
r_err_pct = 100 |r_ohm - R_hand| / R_hand.

## cdec

`tonmir cap --dev cap_mim_m3_1 --units 4 --out build/cdec` draws four square units of 11 um in two
columns and two rows, all in parallel. Every unit is a kit device with W = L = the unit side.

| port | function |
|---|---|
| top | top plate, met4 |
| bot | bottom plate, met3 |

The post script reads unit_um and units from the intent.

### Hand value

The hand value uses the typical area and perimeter capacitance of the PDK:

    C_unit = camimc W L + 2 cpmimc (W + L)
    C_hand = units x C_unit

With camimc = 2.00 fF/um^2 and cpmimc = 0.19 fF/um, an 11 um unit has 242.00 + 8.36 = 250.36 fF, and
C_hand = 1001.44 fF for cdec.

The model that ngspice runs at tt has no perimeter term. It grows each side by 0.15 um and applies the
same area value, C = 2.00 fF/um^2 x (W + 0.15) (L + 0.15). An 11 um unit then has 248.65 fF, 0.69 %
under the hand value. The gap grows for small units (1.40 % at 5 um) and shrinks for large ones
(0.39 % at 20 um).

### Testbench

top is biased at VDD/2 and driven with 1 V AC at 1 MHz, and bot is at ground. The bench prints
c_ff = -Im(I) / (2 pi f) of the drive current, so every capacitance of top to ground is counted,
including the extracted wiring over the bottom plates. The post script prints c_hand_ff and
c_err_pct = 100 |c_ff - C_hand| / C_hand.

## PDK values

Every value below is read at every run by tests/cases/kit_passives.py, which also checks that the
file is loaded by the tt section of the combined library and that each model formula still has the
shape assumed above. A missing file, a missing value or a changed formula stops the post script with a
message. `python3 tests/cases/kit_passives.py` prints the same list.

| value | tt | source (under sky130A/libs.tech/combined) |
|---|---|---|
| sheet resistance, sw_sky130_fd_pr__res_xhigh_po_rs | 2000 ohm/sq | continuous/parameters_res_nom.spice, line 18 |
| head factor, sw_poly_head_res | 1 | continuous/parameters_res_nom.spice, line 19 |
| poly CD, sw_polycd | 0 | continuous/parameters_fet_tt.spice, line 19 |
| length offset in leff | 0.0592 um | continuous/models_resistors.spice, line 165 |
| width offset in weff | 0.056 um | continuous/models_resistors.spice, line 166 |
| crowding term and head resistance, rhead0 | 0.0672, 0.69 um, 188.2 ohm um, 1.41 um | continuous/models_resistors.spice, line 179 |
| heads per segment | 2 | continuous/models_resistors.spice, lines 186 and 187 |
| kit widths | 0.35 to 5.73 um | rescap/sky130_fd_pr__model__res.model.spice, lines 61 to 77 |
| area capacitance, camimc | 2.00 fF/um^2 | rescap/res_typical__cap_typical__lin.spice, line 4 |
| perimeter capacitance, cpmimc | 0.19 fF/um | rescap/res_typical__cap_typical__lin.spice, line 5 |
| model area capacitance, sw_cap_mim_ca | 2.00 fF/um^2 | continuous/parameters_cap_nom.spice, line 20 |
| model side growth, sw_cap_mim_dw | 0.15 um | continuous/parameters_cap_nom.spice, line 21 |

## Checks on stand-in netlists

`python3 tests/passive_bench.py` runs both benches at tt, 27 C and 1.8 V on stand-in netlists written
like the generator's, each with its own intent file, and then breaks the inputs of the post scripts
one at a time. The off-size stand-ins are drawn 10.5 % from their intent, in both senses. Figures of
the run on 2026-12-25:

| case | stand-in | deck | post script |
|---|---|---|---|
| rbeta as drawn | 4 x 1.75 um at 0.35 um | r_ohm = 50779.5 | r_hand_ohm = 50780.5, r_err_pct = 0.0020 |
| rbeta at 1.41 um as drawn | 3 x 4.23 um at 1.41 um | r_ohm = 18890.2 | r_hand_ohm = 18890.7, r_err_pct = 0.0025 |
| rbeta long segments | 4 x 1.931 um | r_ohm = 56119.6 | r_err_pct = 10.5140 (high) |
| rbeta short segments | 4 x 1.569 um | r_ohm = 45439.3 | r_err_pct = 10.5182 (low) |
| cdec as drawn | 4 units of 11 um | c_ff = 994.58 | c_hand_ff = 1001.440, c_err_pct = 0.6850 |
| cdec large units | 4 units of 11.611 um | c_ff = 1106.57 | c_err_pct = 10.4979 (high) |
| cdec small units | 4 units of 10.435 um | c_ff = 896.338 | c_err_pct = 10.4951 (low) |

For each cell the post script also exits non-zero, with a message and no figure, when the deck's
figure is missing from run.log, when it reads nan, when the intent file is missing, when the intent
is not valid JSON, and when PDK_ROOT points at an empty folder (nokit). All 17 checks passed.

## Figures of the drawn cells

From `signoff sim signoff/prims.toml res --corner tt` and `signoff sim signoff/prims.toml cap --corner
tt`, run on 2026-12-25 on the extracted cells (capacitance only, no wire resistance):

| cell | extracted | hand | error | limit |
|---|---|---|---|---|
| rbeta | 50780 ohm | 50780 ohm | 0.002 % | 10 % |
| cdec | 1043 fF | 1001.4 fF | 4.15 % | 10 % |

Most of the 42 fF that cdec has over its hand value is wiring capacitance that Magic extracts between
the two plates (45.3 fF), where the met4 top plate runs over the met3 bottom plate in the gaps between
units, and 3.1 fF is top plate to substrate. For a decoupling array that extra capacitance is harmless.
res_wide and cap_small, the other sizes of the sign-off, are held by DRC, LVS and extraction only.
