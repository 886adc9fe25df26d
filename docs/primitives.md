# Primitives

## The MOS row

Every transistor primitive is built on one diffusion row of fingers with vertical gates. A finger
carries three nets: its gate, the strip on its left and the strip on its right. Two neighbouring
fingers share a strip only where they put the same net on it. Where the nets differ the row ends the
diffusion and starts a new piece 0.27 um away (diff/tap.3), with a dummy finger on each side of the
break. A dummy has its gate on the bulk and both diffusions on the net of the strip it abuts, so it
carries no current and the matched finger next to it still sees the same poly neighbour.

Pairs and mirrors are described as units, one pattern letter each. A unit is two fingers with the
source outside (S g D g S), so units of devices that share a source abut without a break. The pair
ABBA with one dummy at each end is therefore

```
S dum S A DA A S B DB B S B DB B S A DA A S dum S
```

The row check refuses a finger list in which a shared strip, a dummy or a gate strap would put two nets
on one conductor, and names the finger position (counted from 1 at the left). After drawing, every
pair of touching shapes on poly, li1, met1, met2 and tap is compared by net as a second guard.

### Cross-section from bottom to top

| region | what is drawn |
|---|---|
| source and drain buses | one met2 bus per strip net, 0.58 um tall with two rows of via1 where a strip of that net lands |
| fingers | diffusion W tall; each strip has a full-width column of licons, an li1 strip, a column of mcons and a 0.26 um met1 strip that runs down to its own bus |
| gate contacts | a poly head above every gate with one licon, inside one NPC band; an li1 strap from each contact up to the met1 bus of its gate net |
| gate buses | one met1 bus per gate net, 0.26 um tall so that a via1 fits where the bus meets a routing track, at a 0.40 um pitch |
| body tap | a tap strip along the whole row (p-tap for NMOS, n-tap for PMOS), contacted through li1 and mcons to the met1 bulk bus; dummy gate straps run up into its li1. With a single gate bus the tap moves up to keep 0.235 um between the poly contacts and the tap (licon.9 with psdm.5a) |

A PMOS row and its tap sit in one n-well. Low-threshold devices get an LVTN layer 0.18 um beyond the
diffusion. The tap lies within a few microns of every finger, well inside the 15 um of LU.2 and LU.3,
and a W that would break that is refused.

The source and drain straps are on met1 over the fingers and met2 along the row because the first
version, with li1 straps down to met1 buses, put 100 to 350 ohm of extracted li1 in series with each
source. In a `signoff run signoff/prims.toml` of that version (wire resistance extracted, not kept in
the repository) pair_match read 0.42 % at tt and 0.67 % at ff_hot_high against its 0.5 % limit. With
the met1 and met2 straps the same bench gives 0.15 % and 0.23 % (see the results below).

## Stacked rows

A cell of more than one row (the two-row pair and every mirror but the simple one) stacks its rows
1 um apart, left-aligned, and joins them through a routing channel on their left. The channel holds
one vertical met3 track for each net, 0.37 um wide at a 0.67 um pitch, starting 0.5 um left of the
rows. Every met2 source and drain bus runs left to its net's track and lands on it with a via2, and
every met1 gate or bulk bus runs left to a via1, a met2 pad and a via2 on its track. Horizontal wires
are therefore all on met1 and met2 and every vertical on met3, so wires of two nets cross without
touching. The ports of such a cell are its tracks, in met3, and PMOS rows share one n-well.

A diode-connected device has its gate bus and its drain bus on the same net. The row allows that only
for nets that the cell names as joined outside the row, and the channel joins them on their track.

## Pairs

`tonmir pair` draws two devices A and B with a common source S and bulk B on one row. Each device has
`--fingers` fingers, `--pattern` gives the unit order and `--dummies` the dummy count at each row end.
The SPICE subcircuit has one kit device per finger, dummies included (XDUM, gate on B, drain and source
on S), so LVS matches them device for device instead of relying on dummy removal. `--rows 2` draws the
pattern over its A/B swap (ABBA over BAAB), each row holding half of each device's fingers, as stacked
rows joined by the channel.

### Results

pair_match holds the drain currents of A and B of pair_n at equal terminal voltages (gates at 0.4 VDD,
drains at 0.5 VDD, source and bulk at ground) after extraction with wire resistance
(`signoff sim signoff/prims.toml pair --corner CORNER`, tests/cases/pair.sp, run again on 2026-12-25
after the gate buses grew to 0.26 um; the figures did not move).

| corner | Ia (uA) | Ib (uA) | mismatch (%) | limit (%) |
|---|---|---|---|---|
| tt | 19.929 | 19.900 | 0.145 | 0.5 |
| ss_cold_low | 1.8378 | 1.8374 | 0.026 | 0.5 |
| ff_hot_high | 58.643 | 58.508 | 0.231 | 0.5 |

In the extracted netlist the source terminals of the fingers reach the S port through 45 to 80 ohm,
depending on where the strip lies relative to the port label at the middle of the bus. The A fingers
sit at the row ends and the B fingers in the middle, so we take this as the cause of what remains.

## Mirrors

`tonmir mirror` draws simple, cascode and wide-swing cascode mirrors on stacked rows: the rail devices
in one common-centroid row, the cascodes grouped by device on a second row with diffusion breaks
between them, and MWS on a third. With `--rail-rows N` the rail devices take N rows at the bottom, each
holding an equal share of every device, and every second rail row is the mirror image of the one
below. Each device then has the same unit count in every row, so its centroid lies at the middle of
the stack, and the mirroring brings the row centroids of devices with an odd share to the middle over
each pair of rows. An odd N is therefore refused where more than one device has an odd share. The
intent lists every rail row in the rows of group rail (mir_ws_fold has two). docs/mirrors.md describes the circuits, the sizing of MWS and the
bench figures.

## Resistor arrays

A res_xhigh_po segment is a vertical poly strip of one of the kit's widths. Its two ends hold a contact
region 2.08 um long with slots of 0.19 by 2.0 um (licon.1b, licon.1c), several across a wide segment, and
the poly resistor marker (66/13) covers the body between them, so the extracted L equals the drawn body.
At both ends each slot stands 0.08 um in from the end of the poly and ends where the body begins, so
the NPC rectangle (the array's poly grown by 0.095 um) encloses it by 0.175 um, over the 0.1 um of
licon.15.
Segments stand 0.48 um apart (poly.9), and one PSDM, one NPC and one URPM rectangle cover the whole
array, URPM grown to its 1.27 um minimum where the array is narrow. The series joins are li1 bridges
between neighbouring terminals. Dummy segments have both terminals on met1 and a met1 strap over the
body, and their lower terminal runs in li1 down to the p-tap 0.48 um below the array.

## MIM arrays

A cap_mim_m3_1 unit is a square of capm over the common met3 bottom plate, which encloses every unit by
0.14 um (capm.3). Units stand 0.84 um apart (capm.2a). Each unit carries a via3 array at a 0.4 um pitch,
0.2 um inside its edge, up to the met4 top plate that covers the whole array. The bottom plate reaches
1 um further left than the top plate, and the bot port is on that strip so it can be reached from above.

## Guard rings

`tonmir ring --kind ptap|ntap --around DIR --out DIR` reads a cell that tonmir wrote (its GDS, LEF,
SPICE and intent, which must agree on the ports) and draws a closed ring of tap around it. Each side is
a tap strip 0.29 um wide with a row of licons, a li1 strip over them, a row of mcons and a met1 strip
0.23 um wide. The top and bottom strips run the full width, the side strips the full height, so every
layer closes at the corners, and the side strips keep their contacts 0.17 um (licon) and 0.19 um (mcon)
clear of the corner rows. The tap lies 0.505 um outside the inner cell's bounding box. That is the
implant's enclosure of the tap (0.125 um) plus the implant spacing (nsdm.1, psdm.1, 0.38 um), so the
ring's implant keeps its distance from any implant at the inner cell's edge, and it is wider than
difftap.3, li.3 and m1.2.

A p-tap ring sits in the substrate under psdm. An n-tap ring sits under nsdm in one n-well that covers
the ring and the whole inner cell, grown 0.18 um past the tap (difftap.10), so it takes in the inner
PMOS wells. An n-tap ring is refused around a cell with any diffusion or tap outside its n-wells, such
as an NMOS cell, because its well would cover that too.

The ring's net follows the body it taps. A p-tap ring around a cell with p-taps of its own (NMOS, the
resistor array) is the same substrate net as their bulk, and an n-tap ring's well is the same net as the
inner PMOS bulk, so LVS sees one net there whatever the labels say. In those cases the ring is on the
inner cell's bulk (B), `--net` may only name that net, and the ports are the inner cell's. Otherwise
the ring is a new port, VSUB for a p-tap and VDD for an n-tap unless `--net` names it, and a name that
is already a port of the inner cell is refused. The ring's port is its bottom met1 strip.

| cell | command | ports |
|---|---|---|
| mir_ws_ring | `tonmir ring --kind ptap --around build/mir_ws --out build/mir_ws_ring` | those of mir_ws; the ring is on B (met1 and met3 pins) |
| ring_p | `tonmir ring --kind ntap --around build/pair_p --out build/ring_p` | those of pair_p; the ring is on B |

Both pass DRC, LVS, extraction and the LEF check in `signoff run signoff/prims.toml`. The mirror bench
also runs on the extracted mir_ws_ring (tests/cases/mirror_ring.sp, typed out from mirror.sp by the
Makefile), and our own row mirror_ratio_ring holds it to mirror_ratio's 1 %. It reads 0.180 % worst at
ff_hot_high, the same figure as mir_ws, in the run of 2026-12-25. In Rust,
`Ring::new(RingKind::Ptap).around(&drawn, "mir_ws_ring")` takes any drawn cell.

## The intent file

Every cell's CELL.intent.json records what was asked of the generator, for the checks and the benches
to read back. The keys that the ring and dummy check reads are these (pair_n and mir_ws_ring as
examples):

| key | meaning | example |
|---|---|---|
| cell | the cell's name | "mir_ws_ring" |
| device | the kit device of the groups | "nfet_01v8" |
| bulk | the net of the body taps and dummy gates | "B" |
| groups | the matched groups, each with name, dummies (asked at each row end), devices (name, gate, drain, source, fingers) and rows (finger labels left to right, "dummy" for a dummy) | "pair", 1, ["dummy", "A", "A", "B", "B", "B", "B", "A", "A", "dummy"] |
| rings | one entry a ring, innermost first, with kind (ptap or ntap), net and guards (the inner cell) | {"kind": "ptap", "net": "B", "guards": "mir_ws"} |

A ring cell keeps the inner cell's intent and adds its ring, so a check of mir_ws_ring proves the
mirror's rows as well as the ring.

## Checking rings and dummies

Extraction cannot show that a ring is closed, because an open ring is still one net, nor that a dummy
stands at each row end. checks/rings_dummies.py (KLayout Python, run with $PYTHON_EXE) reads a cell's
GDS and intent file and proves both from KLayout's own connectivity (LayoutToNetlist, with sd = diff
less poly, poly less the resistor marker, tap, licon, li1 and the metal stack, named by the labels).
`make check-rings` runs it on every cell of the Makefile's CELLS list, and CI runs it after building
them.

A ring of the intent file is the largest tap polygon of its kind. It is closed in a layer when the
region outside that layer, grown in from the cell's outer frame, reaches none of the guarded shapes
(every other diff, poly and tap). Each loop must also hold the inside of the tap loop's outline less
one bar width, so that a cut still shows where an inner strap or tap strip joins the loop and parts the
inside in two. The li1 and met1 loops are the shapes of the tap's net on those layers. The tap's net must carry the ring's net name. An open loop is reported with
the layer and the spot of the cut, found as the smallest closing that shuts it, for example
`ring B (ptap) is open in tap near (51.660, 23.920) um`.

A MOS gate is poly over diff, NMOS or PMOS by its implant, and it is tied to the bulk when its poly net
reaches a tap of its own body type and carries the intent's bulk name (B) among its labels. Layout rows are gates with the same y span, split where the gap
between gates is over 3 um. Resistor segments are poly under the resistor marker, tied when both
ends reach a p-tap on the bulk net. Each intent row is matched to a layout row, first by its core without the end
dummies, then by the interior without the asked-for end places, with the gate nets mapped one to one
onto the devices' gate names. A matched row must have at least the asked-for dummies at each end, as
many places as the intent lists, and no dummy whose left and right diffusions are on different nets or
that has diffusion on one side only.

| case | result |
|---|---|
| a ring asked for but not drawn, or cells outside its loop | fails |
| a 5 nm cut in tap, li1 or met1 | fails, naming that layer and the spot |
| an end dummy missing, or its gate on a signal net or on a tap that is not the bulk net | fails, naming the group, row and end |
| a dummy with diffusion on one side only | fails |
| a dummy whose diffusions are on two nets | fails, naming both nets |
| an intent row that no layout row matches | fails, naming the places that differ in the nearest row |
| a missing or garbled GDS or intent, or no top cell of that name | exit 2 |

tests/test_rings_dummies.py (pytest) draws its cases with the scripts in tests/cases/rings/ and runs the
check on each, and on every built cell. A ring guards everything inside it, whatever its intent's
guards entry says. Rows are found by the exact y span of their gates, so a row of mixed widths would be
split and then fail to match, and two rows with the same pattern and no gate labels can be matched to
each other's groups, in which case a failure names the wrong group (it still fails).

## Checking NPC around poly contacts

signoff's KLayout deck has no licon.15 (NPC must enclose a contact on poly by 0.1 um), and Magic
reads a res_xhigh_po terminal as one contact area (the poly beyond the resistor marker), whatever slots
it holds, so neither sees a slot too near the edge of NPC. checks/poly_contacts.py (KLayout Python, run with $PYTHON_EXE) reads each cell
folder's GDS flat, takes every licon that touches poly, and fails where NPC encloses one by less than
0.1 um (KLayout's Euclidian enclosure check) or does not hold it whole. It prints the count and the
first three places, centre of the cut in um. `make check-contacts` runs it on every cell of the
Makefile's CELLS list and on the block, and CI runs it after building them.

| case | result |
|---|---|
| NPC 0.1 um round the slot on every side | ok |
| 0.099 um on any one side, or no NPC, or the slot half out of it | fails, with the count and the place |
| two slots, the short one first or second | fails on the short one only |
| a resistor terminal with the slot flush with the poly end, NPC grown 0.095 um | fails; 0.08 um in from the end passes |
| a missing, garbled or cut-short GDS, or no top cell of that name | exit 2 |

tests/test_poly_contacts.py (pytest) draws these cases with tests/cases/npc/boxes.py. The unit test
slots_sit_inside_poly_and_npc_at_both_ends in src/prim/res.rs holds every drawn slot of four arrays
(0.35 to 5.73 um wide) to licon.8 and licon.15 before any GDS is written.

## Cells of the bias block

The bias block needs three shapes that the command line does not offer, and the library draws them
from Rust for `tonmir bias`. A pair with unequal devices (`Pair::with_fingers_b`) and sources of their
own (`Pair::with_split_source`, ports DA DB GA GB SA SB B) holds the core's M1 and M2 as BBBBAABBBB,
with a diffusion break and two dummies wherever A and B meet. A single transistor (`Transistor`, ports
D G S B) is a row of fingers, or of chains of fingers in series for a long device such as MSU1, every
other chain reversed so that neighbours share a strip. `Transistor::with_rows(n)` cuts that
sequence into n stacked rows of near equal length, each with its own end dummies. A chain that is cut
goes on in the next row through its inner net (c1_2, say), which the channel joins, so MSU1 (one chain
of five fingers of 0.42/20 um) drawn with five rows has one link a row. A row count that would leave a
row empty is refused. A mirror can take its own cascode size
(`Mirror::with_cascode`) and its own MWS (`Mirror::with_bias_device`), and a rail device whose unit
count is odd is placed at the centre of the row, which only one device of a row may be.
