# The bias block

The bias block is a constant-gm beta-multiplier reference that feeds four 5 uA wide-swing cascode
sinks. The core runs at 2.5 uA a branch with K = 4, so gm of M1 is 1 / R. The PMOS mirror copies the
core current twice into iref (5 uA) and a quarter of that into vcas (1.25 uA), which are the reference
and bias inputs of a 1:1:1:1:1 wide-swing sink mirror. The core and the PMOS mirror are 4 um long,
M2 has an NMOS cascode M2c on vcas, and M3 to M6 have low-voltage PMOS cascodes on vpc. A start-up
branch pulls pbias towards VSS until the core carries about a tenth of its current, and a 1 pF MIM
array decouples pbias to VDD.

`tonmir bias --sizing sizing/bias.toml --out build/bias` writes the block's schematic
(build/bias/bias.spice), its layout (bias.gds), its LEF and its intent file from the committed sizing
(docs/sizing.md). Every part is a cell that the library draws, and the sizes are read from the sizing
file and never retyped. `signoff run signoff/bias.toml` holds the layout to DRC, LVS and LEF and
judges every row on the extracted layout (section Layout). The extraction carries capacitance only,
because Magic's resistance network of the block does not solve in the time CI has (docs/budget.md,
The extracted block).

## Circuit

| instance | cell | library primitive | nets in port order |
|---|---|---|---|
| Xcore | bias_core | 1:4 pair, M1 (A) and M2 (B) with sources apart, two rows of BBABB | nbias d2 nbias nbias VSS s2 VSS |
| Xm2c | bias_m2c | transistor | pbias vcas d2 VSS |
| Xpmir | bias_pmir | PMOS wide-swing mirror, ratio 2:2:4:1 (M4 reference, M3, M5, M6), cascodes M4c, M3c, M5c, M6c, Mpb as its bias device | pbias vpc nbias iref vcas VDD VDD |
| Xmnb | bias_mnb | transistor, two in series | vpc nbias VSS VSS |
| Xmsu1 to Xmsu4 | bias_msu1 to bias_msu4 | transistors, MSU1 five in series | x VSS VDD VDD, x nbias VSS VSS, pbias x VSS VSS, vpc x VSS VSS |
| Xsink | bias_sink | NMOS wide-swing mirror 1:1:1:1:1 with its own rail, cascode and MWS sizes | iref vcas out1 out2 out3 out4 VSS VSS |
| Xr | bias_r | res_xhigh_po array | s2 VSS VSS |
| Xc | bias_c | cap_mim_m3_1 array, 4 units of 11 um | pbias VDD |

The mirror cells keep their own port names, so inside bias_pmir the reference input iref is the net
pbias of the block and ib is vpc. MSU1 is a weak, always-on PMOS (gate on VSS) that pulls x up, so
the zero-current state always has something to leave by. MSU2 has M1's gate and length and a third of
M1's W/L, so it copies a third of M1's current. While that copy is below MSU1's pull-up, x stays high and
MSU3 and MSU4 pull pbias and vpc down, which turns the PMOS mirror on. Once M1 carries about three
times MSU1's current (11.5 % of its normal current at tt), MSU2 wins, x falls and the start-up devices
are off. Section Start-up under mismatch gives the threshold at every corner.

## Devices

Sizes are per finger (sizing/bias.toml). The operating point is one finger's at tt, 27 C, 1.8 V with
every output at 0.9 V, from `python3 sizing/op_table.py` (2026-12-26) on the schematic with the sink
rails of 20 x 2/8 um.

| device | fingers x W / L (um) | Id (uA, a finger) | gm/Id (1/V) | vdsat (V) | VDS over vdsat |
|---|---|---|---|---|---|
| M1 | 4 x 2 / 4 | 0.630 | 16.1 | 0.106 | 6.07 |
| M2 | 16 x 2 / 4 | 0.157 | 21.0 | 0.067 | 2.74 |
| M2c | 8 x 2 / 1 | 0.315 | 22.0 | 0.059 | 7.43 |
| M3, M4, M5, M6 | 8, 8, 16, 4 x 2 / 4 | 0.315 | 11.5 | 0.134 | 1.20 |
| M3c, M4c, M5c, M6c | 4, 4, 8, 2 x 2 / 1 | 0.630 | 14.8 | 0.107 | 7.3 to 9.6 |
| Mpb | 2 x 1 / 18 | 0.148 | 6.7 | 0.253 | 4.91 |
| Mnb | 1 x 2 / 4, two in series | 0.295 | 11.8 | 0.106 | 0.32 (the lower of the two) |
| MSU1 | 1 x 0.42 / 20, five in series | | | | |
| MSU2 | 1 x 2.665 / 4 | 0.108 | 10.7 | 0.106 | 0.07 (x held low) |
| MSU3, MSU4 | 1 x 0.42 / 1 | off | | | |
| sink M1, M2 | 20 x 2 / 8 | 0.252 | 16.8 | 0.097 | 2.21 to 2.23 |
| sink M3, M4 | 8 x 2 / 1 | 0.630 | 20.4 | 0.068 | 5.9 to 10.0 |
| sink MWS | 2 x 0.5 / 8 | 0.630 | 6.0 | 0.279 | 3.07 |
| R | res_xhigh_po, 1.41 um by 15.58 um, one segment | | | | 23.06 kohm at tt |
| C | 4 units of 11 um | | | | 0.995 pF |

## Ports, nets and currents

| name | kind | function |
|---|---|---|
| VDD | port | supply, 1.62 to 1.98 V |
| VSS | port | ground and substrate |
| out1 to out4 | port | 5 uA sinks, compliance 0.4 to 1.4 V |
| nbias, pbias | labelled net | core gate nets, probed by the benches |
| vcas | labelled net | cascode gate of the sink mirror (drain of M6c and MWS) and gate of M2c |
| iref | labelled net | drain of M5c, the reference input of the sink mirror |
| vpc | net | gate of the PMOS cascodes |
| x | net | start-up sense node (drain of MSU1 and MSU2, gate of MSU3 and MSU4), probed by the start-up bench for the release margin, so the layout must label it as well |

The design currents at tt are 2 x 2.5 uA in the core, 5 uA into iref, 1.25 uA into vcas, 0.37 uA in
the vpc branch and 0.08 uA in MSU1, 11.70 uA in all (the current bench reads 11.76 uA).

## Rows at every corner

From `taskset -c 0,1 signoff run signoff/bias.toml` on 2026-12-26, with the sink rails of 20 x 2/8 um
and the start-up and compliance benches of docs/bias_benches.md, on the schematic. Other runs shared
the machine's other cores.
Each figure is the worst of the four outputs. The line and compliance rows run at 1.8 V at each
corner's process, temperature and passives. Release is the start-up bench's release_margin_pct without
mismatch. Sigma and band come from 50 Monte Carlo samples at the five corners that the specification
names for them, and the rows under mismatch at the four start-up corners from 40 samples (below).

| corner | line (%/V) | compliance (%) | start-up (%) | zero state (%) | release (%) | IDD (uA) | sinks (uA) | ripple (%) | sigma, worst sink (%) | band, 3 sigma (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.359 | 0.052 | 3.63e-05 | 100.0000 | 11.70 | 11.74 | 5.039 | 0.443 | 0.55 | 98.27 to 101.54 |
| ss_cold_low | 0.454 | 0.070 | 2.79e-05 | 100.0000 | 9.93 | 7.96 | 3.423 | 0.629 | 0.69 | 97.80 to 101.96 |
| ss_hot_low | 0.307 | 0.050 | 8.2e-05 | 99.9999 | 6.03 | 12.56 | 5.417 | 0.386 | | |
| ff_cold_high | 0.464 | 0.076 | 2.07e-05 | 100.0000 | 21.45 | 11.56 | 4.927 | 0.541 | 0.64 | 97.97 to 101.83 |
| ff_hot_high | 0.287 | 0.061 | 2.68e-05 | 100.0000 | 11.52 | 18.26 | 7.844 | 0.295 | | |
| ff_hot_low | 0.287 | 0.061 | 2.65e-05 | 100.0000 | 5.77 | 18.15 | 7.836 | 0.355 | | |
| sf_cold_low | 0.521 | 0.083 | 0.000123 | 99.9999 | 8.20 | 9.37 | 4.037 | 0.694 | | |
| sf_hot_high | 0.323 | 0.055 | 1.97e-05 | 100.0000 | 11.34 | 14.93 | 6.413 | 0.326 | | |
| fs_cold_low | 0.413 | 0.067 | 0.000104 | 99.9999 | 10.80 | 9.40 | 4.039 | 0.585 | 0.67 | 97.87 to 101.90 |
| fs_hot_high | 0.271 | 0.055 | 5.91e-05 | 100.0000 | 13.28 | 14.96 | 6.415 | 0.312 | | |
| ss_cold_low_rlow | 0.409 | 0.052 | 6.36e-05 | 100.0000 | 6.76 | 11.66 | 5.025 | 0.640 | | |
| ff_hot_high_rhigh | 0.310 | 0.058 | 4.09e-05 | 100.0000 | 16.94 | 12.48 | 5.338 | 0.403 | | |
| ss_hot_high_rlow | 0.296 | 0.090 | 6.52e-05 | 100.0000 | 8.45 | 18.59 | 8.004 | 0.225 | | |
| ff_cold_low_rhigh | 0.534 | 0.106 | 0.000133 | 99.9999 | 12.78 | 7.84 | 3.362 | 0.679 | 0.70 | 97.80 to 102.01 |
| limit | 3 | 2 | 10 | at least 90 | at least 1.2 (our own rows) | 35 | 3.75 to 6.25 (stretch) | none (stretch) | 1.5 | 95.5 to 104.5 |

Under mismatch, at sf_cold_low, ss_cold_low, ss_hot_low and ff_cold_low_rhigh with 40 samples each,
the worst start-up error was 0.000166 % (ss_cold_low sample 39), the lowest zero-state figure 99.9998 %
(ff_cold_low_rhigh sample 32) and the lowest release margin 5.36 % (ss_hot_low sample 31). No run of
the 174 needed the bench's retry.

Every binding row is met on the schematic at every corner, and sink_current_tt reads 5.039 uA. The
stretch row corner_spread misses at seven corners (3.36 to 8.00 uA), as the architecture expects of a
loop that holds gm at 1 / R. With the rails of 20 x 2/8 um the worst sigma is 0.70 % (out2 at
ff_cold_low_rhigh), where the rails of 12 x 2/4 um read 1.41 %, and the band lies within 97.80 to
102.01 %. Row 1 improved from 0.643 to 0.534 %/V and row 3 from 0.166 to 0.106 %, because the rails'
lower W/L raises vcas (0.833 V predicted at tt against 0.806 V), which gives M2 and the rails more VDS. The ripple,
a stretch row without a limit, rose from 0.469 to 0.694 % worst (sf_cold_low), which we take to come
from the rails' larger gate capacitance on iref. The lowest mean less five sigma (the goals, which
signoff computes only from the extracted block) is 96.39 % for out2 on these figures.

The benches are described in docs/bias_benches.md (current, supply, compliance, start-up, ripple) and
docs/mismatch.md (the Monte Carlo bench).

## Predictions against simulation

The sizing's predictions at tt and at each row's worst corner, from `python3 sizing/size_bias.py` (run
size-5 of docs/sizing.md), beside the signoff run above.

| figure | predicted tt | simulated tt | predicted worst | simulated worst |
|---|---|---|---|---|
| row 1, line regulation (%/V) | 0.23 | 0.359 | 0.41 (ss_cold_low) | 0.534 (ff_cold_low_rhigh) |
| row 3, compliance (%) | 0.06 | 0.052 | 0.13 (ss_cold_low) | 0.106 (ff_cold_low_rhigh) |
| row 5, current into VDD (uA) | 11.70 | 11.74 | 18.43 (ss_hot_high_rlow) | 18.59 (ss_hot_high_rlow) |
| sink sigma (%), VT0 alone | 0.45 | 0.46 to 0.55 | 0.58 (ff_cold_low_rhigh) | 0.57 to 0.70 (ff_cold_low_rhigh) |
| sink sigma (%), scaled | 0.51 | | 0.66 (ff_cold_low_rhigh) | 0.59 to 0.65 on 300 samples |

Row 5 agrees within 1 %. Two predictions are off by more than 20 %:

- Row 1 at tt is 36 % low. The sizing reads Mpb, whose fingers are 1 um wide, from tables swept at
  2 um. It predicts M3 to M6 at 1.64 times their saturation voltage, while the schematic has them at
  1.20 with vpc at 0.556 V (`python3 sizing/op_table.py`), so vpc sits higher than the sizing assumes.
  Near that knee the PMOS gds/Id is larger and the cascodes pass more of it to the outputs. Row 1 is
  still more than five times under its limit.
- Row 3 at tt is 24 % high. The cause is not established. Both figures are under a twentieth of the
  limit.

The VT0 prediction of sigma reads 8 to 9 % under the mean of the four sinks on 300 samples, and the
sizing now scales it by the recorded runs (docs/sizing.md, Sigma against 300 samples). The sizing is
not mended for the other two. Tables of narrow fingers, or Mpb drawn with 2 um fingers, would settle
the first.

## Mismatch on 300 samples

`make mc` (outside CI) runs `signoff sim signoff/bias.toml mismatch --samples 300 --seed 18251 --out
build/mc_mismatch` on the extracted layout at the five Monte Carlo corners of the rows, and
tests/mismatch_table.py writes the table of each corner and sink from that run's spec/values.csv and
run folders. Seed 18251 is used by no other run of the project. Its run of 2026-12-26 on the merged
netlist that signoff/bias.toml now simulates (the command of `make mc` with `-j 6` on six cores,
3 min 29 s) lost no run, and every sink met the sizing's targets of 1.2 % sigma and 4.0 % for
|mean - 100| + 3 sigma at every corner:

| corner | mean sigma of the four sinks (%) | worst sigma (%) | worst \|mean - 100\| + 3 sigma (%) |
|---|---|---|---|
| tt | 0.4895 | 0.5033 (sink 3) | 1.5315 (sink 4) |
| ss_cold_low | 0.6219 | 0.6395 (sink 3) | 1.9460 (sink 4) |
| fs_cold_low | 0.6027 | 0.6198 (sink 3) | 1.8835 (sink 4) |
| ff_cold_high | 0.5763 | 0.5926 (sink 3) | 1.8096 (sink 4) |
| ff_cold_low_rhigh | 0.6280 | 0.6457 (sink 3) | 1.9865 (sink 4) |

Its lowest mean less five sigma, the figure of the goals, is 96.81 % (sink 3 at ff_cold_low_rhigh),
and every sink's mean lies within 0.10 % of 100 %. The same seed on Magic's extraction of the same
layout, before the netlist was merged (`taskset -c 2-7 make mc JOBS=6`, 10 min 24 s), read:

| corner | mean sigma of the four sinks (%) | worst sigma (%) | worst \|mean - 100\| + 3 sigma (%) |
|---|---|---|---|
| tt | 0.5037 | 0.5115 (sink 1) | 1.5408 (sink 2) |
| ss_cold_low | 0.6401 | 0.6500 (sink 1) | 1.9575 (sink 1) |
| fs_cold_low | 0.6203 | 0.6299 (sink 1) | 1.8945 (sink 1) |
| ff_cold_high | 0.5931 | 0.6022 (sink 1) | 1.8201 (sink 1) |
| ff_cold_low_rhigh | 0.6464 | 0.6564 (sink 1) | 1.9979 (sink 1) |

Its lowest mean less five sigma was 96.75 % (sink 1 at ff_cold_low_rhigh), and every sink's mean lay
within 0.06 % of 100 %; there sink 1 was the worst at every corner, and on the merged netlist sink 3 is.
The earlier run on the schematic, with seed 40637 and before the layout folded the rows
(run mc-2 of docs/sizing.md, about 11 minutes on six cores), read as below. `make mc SCHEMATIC=1
MC_MISMATCH_SEED=40637` runs the same command on today's schematic, whose folded rows draw other dice.

| corner | mean sigma of the four sinks (%) | worst sigma (%) | worst \|mean - 100\| + 3 sigma (%) |
|---|---|---|---|
| tt | 0.4874 | 0.5106 (sink 4) | 1.5508 (sink 4) |
| ss_cold_low | 0.6192 | 0.6484 (sink 4) | 1.9696 (sink 2) |
| fs_cold_low | 0.6002 | 0.6285 (sink 4) | 1.9116 (sink 4) |
| ff_cold_high | 0.5738 | 0.6008 (sink 4) | 1.8309 (sink 2) |
| ff_cold_low_rhigh | 0.6251 | 0.6543 (sink 4) | 2.0085 (sink 2) |

The lowest mean less five sigma, the figure of the goals, is 96.73 % (sink 4 at ff_cold_low_rhigh).
The same command on the earlier rails of 12 x 2/4 um (run mc-1) read 1.226 % for sink 2 at
ff_cold_low_rhigh and 1.217 % at ss_cold_low, past the 1.2 % target, with |mean - 100| + 3 sigma up to
3.77 %. Those two runs scale the sizing's prediction (docs/sizing.md, Sigma against 300 samples). A
first run on the 12 x 2/4 um rails, before the mismatch bench clamped M2's source, lost three runs of
1500 on the resistor model's second root (docs/mismatch.md, Operating point).

## Area

`python3 sizing/area.py` estimates the layout from the gate areas of sizing/bias.toml. Each group takes
2.5 times its gate area as a near-square block with 1.5 um of dummies and taps on each edge, one 2 um
ring encloses the NMOS groups and one the PMOS groups, and the resistor and the MIM capacitor are
blocks of their own, as in the feasibility study's estimate (section Mismatch and area). On the
sizing of 2026-12-26:

| group | devices | gate area (um2) | layout (um2) |
|---|---|---:|---:|
| NMOS core | M1, M2 | 160.0 | 529 |
| core cascode | M2c | 16.0 | 87 |
| PMOS mirror | M3, M4, M5, M6 | 288.0 | 890 |
| PMOS cascodes | M3c, M4c, M5c, M6c | 36.0 | 156 |
| cascode bias, NMOS | Mnb | 16.0 | 87 |
| cascode bias, PMOS | Mpb | 36.0 | 156 |
| start-up, PMOS | MSU1 | 42.0 | 175 |
| start-up, NMOS | MSU2, MSU3, MSU4 | 11.5 | 70 |
| sink rails | sink M1, 4 x sink M2 | 1600.0 | 4388 |
| sink cascodes | sink M3, 4 x sink M4 | 80.0 | 294 |
| MWS | sink MWS | 8.0 | 56 |
| guard ring, NMOS | 2 um around 5511 um2 |  | 610 |
| guard ring, PMOS | 2 um around 1377 um2 |  | 313 |
| resistor | res_xhigh_po 1.41 x 15.58 um |  | 188 |
| MIM capacitor | cap_mim_m3_1, 4 x 11 um square |  | 676 |
| total |  | 2293.5 | 8675 |
| total, 15 % routing |  |  | 9977 |

About 10000 um2 lies under the 15000 um2 of row 6 and over the 8000 um2 of the stretch row
area_stretch. The rails of 20 x 2/8 um take 4388 um2 of it, against 1417 um2 for the earlier
12 x 2/4 um rails (6332 um2 in all). The drawn block is 27708 um2 (section Layout), 2.8 times the
estimate, because the library's rows are far less dense than 2.5 times their gate area.

## Layout

![Floorplan of the bias block](figures/bias_floorplan.png)

The picture is made from build/bias/bias.gds by docs/figures/floorplan.py with KLayout's Python
module (`make floorplan`). The top cell bias places the eleven cells that the netlist names, each
drawn by its primitive from the sizing, and adds only routing, the two rings, pins and labels. GDS
structure names equal the subcircuit names, and signoff's LVS extracts the layout flat.

### Floorplan

The cells stand in two columns on either side of one vertical routing channel. Cells whose ports sit in
a met3 channel of their own (the mirrors, the two-row core pair, the folded MSU1, and the MIM array's
plate strip) turn that side towards the block's channel, so the left column holds them flipped.

| region | left column, bottom up | right column | why |
|---|---|---|---|
| NMOS, p-tap ring on VSS | bias_core, bias_r, bias_c, bias_m2c, bias_mnb, bias_msu2, bias_msu3, bias_msu4 | bias_sink | The resistor sits right above the core pair, so s2 runs from M2's source bus through the channel to the resistor on a 14 um trunk. The sink mirror is the largest cell and takes a column to itself. The MIM array sits in the empty part of the left column, away from the channel, and no route crosses it on met3 or met4. |
| PMOS, n-tap ring on VDD in one n-well | bias_msu1 | bias_pmir | Both PMOS cells share one n-well above the NMOS ring, each against the channel. |

Long rows are folded so that no cell is much wider than the sink. The sink's rails take ten rows, each
with two fingers of each of the five devices in common-centroid order and every second row mirrored
(`Mirror::with_rail_rows`). The PMOS mirror's rails take two rows, the core pair two rows of BBABB, each
row holding its share of M1 and M2, and MSU1's chain of five 20 um fingers five rows of one link each.
The core pair and the mirrors keep a dummy at both ends of every row.

### Routing, pins and labels

Every net of the block has one vertical met3 trunk in the channel. This turns the plan's layers
around (met2 vertical, met3 horizontal) on purpose: the mirrors and the other folded cells already
carry vertical met3 tracks in channels of their own, so a horizontal met3 stub could not leave such a
cell without crossing its other tracks, while a met2 band passes under them. A net used by cells on both sides
has a trunk for each side, joined by a met2 link under the cells, so no left stub ever crosses a right
stub. Each cell reaches its trunks with horizontal met2 stubs: a met2 bus continues straight out, a
met1 bus goes up through a via1 just outside the cell, and a cell with its own channel carries the
band of one of its taps under its other tracks to its edge. The body buses of the transistor cells run
out on met1 to the ring on their far side, and a mirror's body track is bridged on met3 to its rail
track.

VDD, VSS and out1 to out4 are met3 pins on the block's lower edge, the four outputs drawn alike at
the channel's right end. nbias, pbias, vcas, iref and vpc carry labels on their trunks in the top cell,
so the benches can probe them in every build. Every other metal is an obstruction in the LEF.

VDD and VSS run on trunks of 0.37 um met3 (47 mOhm a square) of at most 112 um, which is 14 Ohm from
the lower edge to the far end (the trunk list is in build/bias/bias.intent.json). With the whole
worst-corner supply current of 18.6 uA (ss_hot_high_rlow) at the far end, VDD drops 0.26 mV, and VSS,
which also returns the four sinks (up to 31.6 uA), 0.7 mV. These are hand figures from the kit's
sheet resistances and are not simulated.

### Checks

| check | where | result on 2026-12-26 |
|---|---|---|
| DRC (KLayout deck and Magic), LVS (flat), extraction, LEF | `signoff run signoff/bias.toml` | pass; bias.area_um2 = 27708 |
| rings closed, dummies at both ends of the core pair's and the mirrors' 18 rows | `make check-rings` | ok, 2 rings closed, 18 rows with their dummies |
| NPC around every contact on poly (licon.15) | `make check-contacts` | ok, NPC encloses each of 334 contacts on poly by 0.1 um or more (run of 2026-12-27) |
| the LEF read by OpenROAD and Magic | `make check-lef` | every port a pin in both |
| layout faults | fault entries metal_short (LVS, two trunks joined), spacing_cut (DRC, a met3 spur 0.15 um from a trunk), ring_opened (`make check-rings` says open, the p-tap ring cut for 1 um) of signoff/bias.toml | all three caught |

The intent file lists the two rings with the area each guards, and the matched rows of the core pair
and both mirrors, with their gates named by the block's nets.

### The netlist that is signed off

signoff/bias.toml simulates signoff's own extraction of the layout (capacitance only) with its
parallel fingers merged: `make bias-cell` runs `signoff extract signoff/bias-magic.toml bias`, and
extract/merge_parallel.py joins the 314 fingers into 61 kit instances, each with m and mult set to its
count (docs/budget.md, The merged netlist). signoff's pex check holds that netlist to the schematic and
to Magic's capacitance (3033 fF, all of it). A run of each bench takes a quarter to a fifth of its time on
Magic's netlist, because ngspice expands every kit instance with all of the model's bins.

The kit's threshold mismatch of an instance is divided by sqrt(l w mult), so the merged instance draws
one offset with the spread of the mean of its fingers' offsets. The dice are other dice, so a Monte
Carlo figure moves by its sampling error, not by a fixed amount. We compared the two netlists three
ways (2026-12-26, both from the same layout):

1. At the 14 corners without mismatch, `signoff sim signoff/dev_magic.toml supply compliance startup
   current ripple --samples 0` (a scratch copy of signoff/bias.toml without the `extracted` line, not
   in the repository, so that signoff extracts with Magic) against the same benches of signoff/bias.toml, joined by row, corner
   and order in spec/values.csv. The largest change of each row:

   | row | largest change | where |
   |---|---|---|
   | line_regulation | 0.018 % of the figure | ss_cold_low (0.454256 to 0.454175 %/V) |
   | compliance | 0.017 % | fs_hot_high (0.0591898 to 0.0591796 %) |
   | supply_current | 0.0013 % | sf_hot_high |
   | corner_spread, sink_current_tt | 0.0011 %, 0 | sf_hot_high, tt |
   | ripple (stretch) | 0.027 % | ff_hot_high (3.7311 to 3.73009 %) |
   | release_margin_corners | 0.057 % | ss_cold_low (9.12833 to 9.13351 %) |
   | startup, no_zero_state | 3e-5 and 1e-4 points | figures of about 1e-5 % and 100 % |

2. `make mc` on the merged netlist with the seed of the recorded run on Magic's (18251, 300 samples at
   the five Monte Carlo corners, 3 min 29 s on six cores): the mean sigma of the four sinks reads 2.8 %
   lower at every corner (0.4895 against 0.5037 % at tt, 0.6280 against 0.6464 % at ff_cold_low_rhigh),
   the worst sigma 0.6457 % (sink 3) against 0.6564 % (sink 1), the means lie within 0.10 % of 100 %
   against 0.06 %, and the lowest mean less five sigma is 96.81 % against 96.75 %. The standard error of
   a sigma from 300 samples is about 4 %, so two draws differ by about 6 % (one standard error of the
   difference); a netlist that lost the mult would read sqrt(8) to sqrt(20) times as much.
3. `make mc-startup` on the merged netlist with seed 70913 (4 min 57 s on six cores): 1500 of 1500
   runs met row 4 and the release margin, no run was lost or needed the bench's retry, and the lowest
   release margin is 5.07 % at ss_hot_low (5.06 % on Magic's netlist). The table is under Start-up
   under mismatch.

We hold the merged netlist to these tolerances against Magic's: 0.1 % of each figure at the corners
(0.001 points for the start-up figures near 0 and 100 %), and 15 % of each sigma and 0.2 points of each
mean over 300 samples. A figure at twice or half its value fails all of them.

### Rows after extraction

The signoff run of 2026-12-26 on the extracted layout (capacitance only, two cores) met every binding
row except area, first on Magic's netlist and then on the merged one that signoff/bias.toml simulates
now (the last column, with the benches' guards on s2). The Monte Carlo rows draw new dice on each
netlist, so their figures move by about a standard error from the schematic's.

| row | schematic | Magic's extraction | merged extraction | limit | cause of the change |
|---|---|---|---|---|---|
| line_regulation | 0.534 %/V | 0.534 %/V | 0.534 %/V | at most 3 %/V | none, a dc figure that capacitance does not reach |
| mismatch_out1 to out4, worst | 0.701 % | 0.756 % (out2) | 0.632 % (out3) | at most 1.5 % | other dice: every netlist draws its own, and the 300-sample runs agree within their sampling error (section Mismatch on 300 samples) |
| ratio_band, lowest and highest edge | 97.80 and 102.01 % | 97.73 and 102.27 % | 98.12 and 101.92 % | 95.5 to 104.5 % | the same |
| compliance | 0.106 % | 0.112 % | 0.112 % | at most 2 % | the output nets' wiring capacitance, charged by the 5 mV/us sweep: the four outputs now differ (0.1102 to 0.1124 %) as their wires do, and without the extracted junction areas the figure is 0.1121 % |
| startup, worst | 0.000133 % | 0.0000915 % | 0.0000849 % | at most 10 % | numerical, every figure under 0.0002 % |
| no_zero_state | 99.9999 % | 100 % | 100 % | at least 90 % | the same |
| supply_current | 18.59 uA | 18.60 uA | 18.60 uA | at most 35 uA | leakage of the extracted drain and source junctions at 110 C: 18.591 uA on the schematic, 18.596 uA on the merged netlist, 18.592 uA on the merged netlist without its junction areas (ss_hot_high_rlow) |
| sink_current_tt | 5.039 uA | 5.040 uA | 5.040 uA | 4.5 to 5.5 uA | the same, 0.0002 uA |
| release_margin, lowest | 5.36 % | 5.17 % | 5.19 % | at least 1.2 % | the wiring capacitance of pbias and nbias, which lets the loop lag the forced-down ramp (next row), and other dice |
| release_margin_corners, lowest | 6.03 % | 5.70 % | 5.70 % | at least 1.2 % | at ss_hot_low 6.027 % on the schematic, 5.696 % on the merged netlist and 5.738 % on it without its junction areas, so the wiring capacitance takes 0.29 of the 0.33 points |
| area | none | 27708 um2 | 27708 um2 | at most 15000 um2 (missed) | the drawn block (section Area) |
| ripple (stretch, no limit) | 0.694 % | 8.71 % | 8.71 % | none | the wiring capacitance of the top-level nets (below) |

The junction and wiring figures come from `signoff sim` of the current, supply, compliance and start-up
benches at five corners on the schematic (`--schematic`), on the merged netlist, and on a scratch copy
of the merged netlist without its ad, as, pd and ps parameters (2026-12-26). signoff refuses a copy
without the wiring capacitance (it must hold at least half of Magic's), so that share is what remains
once the junctions are taken out. Every binding row moved by less than 20 % of its schematic figure.

The goals read 96.8 to 97.2 % on the merged netlist (ratio_5sigma_out1 to out4: 96.92, 97.19, 96.84
and 97.00 %), over the 95 % that the plan aims for. On Magic's netlist they read 96.2 to 96.6 %. The ripple stretch
row, which has no limit, moved the most, from 0.443 to 5.80 % at tt. It comes from the wiring
capacitance of the block's own nets, as three more `signoff sim ... ripple --corner tt` runs show
(2026-12-26):

| netlist | ripple at tt |
|---|---|
| schematic | 0.443 % |
| schematic with the 59 extracted capacitances between the top level's nets (1777 fF), which a scratch script copied into its top subcircuit | 4.83 % |
| schematic with only VDD's 8 coupling capacitances (213 fF, not VDD to VSS) added | 2.45 % |
| extraction without VDD's coupling capacitances | 4.16 % |
| extraction without the devices' junction areas | 5.63 % |
| extraction | 5.80 % |

About half comes from VDD's coupling into pbias, vpc, vcas, nbias and iref, mostly along the
channel's neighbouring trunks, and most of the rest from the other nets' capacitance to VSS and to
each other.

### Rows on the RC extraction

CI signs the block off with capacitance only, because a run on Magic's RC netlist takes minutes (docs/budget.md,
The extracted block). We ran the rows once on an RC netlist outside CI (2026-12-26): signoff's RC extraction
(`signoff extract` through a scratch copy of signoff/bias-magic.toml with parasitics = "rc", 64425
resistors), reduced by extract/reduce_rc.py with its defaults to 17830 resistors and all 3033 fF, and
simulated with `signoff sim` through a scratch copy of signoff/bias.toml that names that netlist with
`extracted =` and gives each bench 20 minutes. A first pass with the one-minute limit of
signoff/bias.toml lost every start-up run and most supply and compliance runs to the limit; only the
mismatch bench got through. The second pass, `signoff sim ... supply compliance current startup --samples 0 -j 6`,
took 22 min 47 s on six cores, about 4 minutes a start-up run.

| row | merged, capacitance only | reduced RC | change |
|---|---|---|---|
| line_regulation | 0.5338 %/V | 0.5316 %/V | -0.4 % |
| compliance | 0.1124 % | 0.1126 % | +0.2 % |
| startup, worst | 0.0000849 % | 0.000146 % | numerical |
| no_zero_state | 99.9999 % | 99.9999 % | none |
| supply_current | 18.596 uA | 18.559 uA | -0.20 % |
| sink_current_tt | 5.0396 uA | 5.0313 uA | -0.17 % |
| release_margin_corners, lowest | 5.696 % | 5.731 % | +0.6 % |
| mismatch_out1 to out4, worst | 0.7560 % (Magic's netlist) | 0.7558 % | same dice |
| ratio_band, lowest edge | 97.879 % (Magic's netlist) | 97.877 % | same dice |

Every binding row that was run is met on the RC netlist. The Monte Carlo rows are compared with Magic's
capacitance-only netlist, because the RC netlist keeps Magic's fingers and so draws the same dice: over
the 250 runs of the mismatch bench (`signoff sim ... mismatch -j 6` on each netlist) no ratio moved by
more than 0.024 points. The resistance lowers the sink currents by 0.17 % at tt; which of the kept
resistors cause that was not traced. The start-up rows under mismatch (160 runs) were
not run on the RC netlist, which would take about 110 minutes on six cores; the corners' start-up figures
above moved by less than their tolerances.

### Area

The block measures 200.8 by 138.0 um, 27708 um2 to the outer edge of its rings and pins, against
15000 um2 for row 6. The placed cells alone cover 16712 um2 (the sum of their bounding boxes), so no
floorplan of today's cells meets the row. The sink alone is 108.8 by 98.6 um, for 1688 um2 of gate:
each row of 2 um fingers carries six met2 buses below its diffusion and is about 8 um tall. These
floorplans were drawn on the way (`tonmir bias` on the sizing, the area from the GDS, 2026-12-26):

| attempt | block |
|---|---|
| the MIM array in the PMOS region, above MSU1 | 30616 um2 |
| the MIM array beside the NMOS cells (the drawn block) | 27708 um2 |
| the sink's rails on 5 rows instead of 10 | 36407 um2 |
| the same, and the PMOS mirror's rails on one row | 34222 um2 |
| the sink's rails as 8 fingers of 5/8 um on 4 rows and its cascodes as 4 of 4/1 um, a sizing not simulated | 25777 um2 |

With the wider fingers the left column, not the sink, sets the NMOS region's height. Reaching the row
needs both denser rows (buses over the diffusion, or wider fingers throughout) and a floorplan whose
narrow cells share their column's width, for example a second channel. The row stays open in
signoff/pending with the drawn block's figure.

## Start-up under mismatch

Row 4 must hold on every die. A review draw of 100 samples at six corners (`signoff sim` of the old
start-up bench, its fixed seeds) reported sample 39 at sf_cold_low stuck at 5.7 % of its current and
three dice (ff_cold_low_rhigh sample 32, sf_cold_low sample 75, ss_hot_low sample 89) whose I_final
sat on a low state. We re-ran each of them with signoff's own deck and its .spiceinit (HSPICE mode,
which the mismatch draws depend on). In all four the supply ramp and the release from zero settled at
the normal current. What moved was the old bench's operating point, which gave I_final. At sample 39
it converged to 72.1 uA a sink with pbias at -0.58 V, so the ramp's normal 4.09 uA read as 5.65 % of
it (err_20us_pct 94.3). At the other three it converged to a few % of the normal current, so the
error read 2290 to 4210 %. Neither is a state of the circuit. A sweep with pbias forced shows the
circuit pushing 1.3 mA into pbias at -0.58 V.

The cause is in the kit's res_xhigh_po model. Its voltage coefficient multiplies the body resistance
by 1.12 - 0.12 sqrt(1 + (1.30 V Efac)^2), which turns negative at about 100 V across our 15.5 um body,
so the model has a second root with s2 at 1e4 to 1e8 V. Newton can land there from an operating point
or from a time step. Every such solution we found had a labelled net outside the rails.

### The bench

The start-up bench takes I_final from a forced start rather than from an operating point. I_final of
each output is the current 30 us into a transient in which pbias is held at VSS for 2 us and then let
go, so the loop settles from above. The supply ramp and the release from zero are taken against it.
The post script tests/cases/startup_post.py refuses a run whose anchor lies outside 0.5 to 2 times the
sink current that the sizing predicts at that corner without mismatch.

The forced-down ramp that reads the release margin continues the forced start in the same transient,
so no operating point is solved for it. The first version of the repaired bench ran it as a transient
of its own, and about one run in 600 lost its figures there: the operating point with pbias held at
its I_final value landed on the resistor's second root (sample 47 of `signoff sim signoff/bias.toml
startup --schematic --corner ff_cold_low_rhigh --samples 100 --seed 61231` had s2 at 1.39e8 V while
every output carried its normal current). With the present deck that sample gives a start-up error of
0.00015 %, a zero state of 99.9999 % and a release margin of 11.83 %, and every one of the 100 samples
gives its figures (2026-12-26). The two operating points that remain, of the forced start and of the
release from zero, are solved with s2 held at VSS, where it sits in both. Each transient is checked on
nbias, pbias, vcas, iref and s2, and one that goes more than 0.3 V past either rail is repeated once
with a finer time step and its operating point solved by gmin stepping alone. A second miss is an
error, never a figure. The bound leaves room for the small kicks below VSS of a real ramp (x reached
-0.14 V on one), while every false solution we saw had a net volts or more outside.
docs/bias_benches.md describes the bench, its Gear integration and its comparison with the
fine-step runs of the earlier deck.

### States of the loop

`tests/loop_states.py` breaks the loop at pbias with the start-up held off (x at 0 V), sweeps pbias
from below VSS to VDD, drops the points where the resistor model's second root shows (s2 between 4e3
and 2e8 V), and lists every crossing of the forcing current. It also finds the stall current, the
highest current from which the loop alone does not reach 90 % of its normal value within 10 us (row
4's ramp leaves 10 us once VDD is up) or within 20 us. Runs of 2026-12-25, `/usr/bin/python3
tests/loop_states.py --corner C --sample N --jobs 2` (sample 0 has no mismatch):

| die | equilibria | dropped points | stall, 10 us (%) | stall, 20 us (%) |
|---|---|---|---|---|
| sf_cold_low, sample 39 | the normal state only, stable | 2 of 1671 | 0.472 | 0.208 |
| tt, no mismatch | the normal state only, stable | 9 of 1851 | 0.385 | 0.165 |
| ff_cold_low_rhigh, no mismatch | the normal state only, stable | 5 | 0.560 | 0.247 |
| ff_cold_low_rhigh, sample 32 | the normal state only, stable | 2 | 0.597 | 0.261 |
| ss_cold_low, no mismatch | the normal state only, stable | 5 | 0.547 | 0.237 |
| ss_hot_low, no mismatch | the normal state only, stable | 5 | 0.436 | 0.190 |
| sf_cold_low, no mismatch (run of 2026-12-26) | the normal state only, stable | 3 of 1671 | 0.468 | 0.207 |

The loop has no low equilibrium at any of these dice, and no zero-current one either: with pbias at
VDD the forcing current is still -4e-11 to -9e-11 A, so leakage drives the loop up, far too slowly to
count. Sample numbers depend on the netlist, because a change of finger count reshuffles the draws, so
sample 39 here is not the review's die. That die, on the netlist the review ran (MSU2 of two 2/1 um
fingers), gave the same picture: the normal state only, stall at 0.464 % (10 us) and 0.204 % (20 us).
The highest stall current found is 0.597 % of the die's own current, so twice that, 1.2 %, is the
floor for the start-up's release.

### The start-up

MSU1 stays the pull-up from VDD. MSU2 now has M1's length (4 um) and a third of M1's W/L in one finger
(2.665 / 4 um), so the release is set by that ratio against MSU1 and scales with the core in every
corner. The old MSU2 (two fingers of 2 / 1 um, twice M1's W/L) let go at about 4 % at tt. A sixth of
M1's W/L was tried first, as the plan suggested. It put the release at 26 % at tt, 44.7 % at
ff_cold_high and 52 to 70 % at five crossings (cold, 1.98 V, high passives), past the rule of half the
corner's current, and at tt_cold_high_rlow the current bench's operating point found a state with the
start-up half on (x at 0.75 V), around which a transient oscillated between 1.1 and 8.4 uA. A third
halves the release and brings it inside the rule everywhere.

The threshold at every locked corner, in % of the corner's own current, as predicted by
sizing/size_bias.py (docs/sizing.md, The start-up) and as release_margin_pct of the start-up bench
without mismatch in `signoff run signoff/bias.toml` of 2026-12-26 on the schematic (on the merged
extraction the five corners of release_margin_corners read 5.70 % at ss_hot_low to 11.96 %):

| corner | predicted | simulated | corner | predicted | simulated |
|---|---|---|---|---|---|
| tt | 9.53 | 11.48 | sf_cold_low | 5.58 | 7.93 |
| ss_cold_low | 7.38 | 9.65 | sf_hot_high | 9.80 | 11.13 |
| ss_hot_low | 5.84 | 5.87 | fs_cold_low | 7.82 | 10.57 |
| ff_cold_high | 15.63 | 21.16 | fs_hot_high | 11.51 | 13.06 |
| ff_hot_high | 9.06 | 11.34 | ss_cold_low_rlow | 5.05 | 6.56 |
| ff_hot_low | 4.46 | 5.64 | ff_hot_high_rhigh | 13.29 | 16.69 |
| ss_hot_high_rlow | 8.20 | 8.29 | ff_cold_low_rhigh | 8.44 | 12.49 |

Every corner lies between 5.6 and 21.2 %, above the 1.2 % floor by at least 4.7 times and below half
of the corner's current. Over the 40 crossings `make crossings` of 2026-12-26 on the extracted block read
3.85 % (x_ss_hot_low_rlow) to 30.18 % (x_ff_cold_high_rhigh) (section Crossings). The start-up draws MSU1's 108 nA at tt.

### The release margin on every die

The bench's fourth part forces pbias up from its I_final value at about 4 mV/us and reads the summed
output current at which x passes VDD/2, in % of the summed I_final. Our own row release_margin holds it
at 1.2 % or more on every one of 40 samples at sf_cold_low, ss_cold_low, ss_hot_low and
ff_cold_low_rhigh. The ramp lags a little, so it reads 3 to 4 % of its value low against operating
points bisected on x (tests/bias_bench.py).

### 300 samples with a seed of their own

`make mc-startup` (outside CI) runs `signoff sim signoff/bias.toml startup --corner
sf_cold_low,ss_cold_low,ss_hot_low,ff_cold_low_rhigh,tt --samples 300 --seed 70913 --out
build/mc_startup` on the extracted layout, and tests/startup_table.py writes the table below from that
run's spec/values.csv and run folders; the sample numbers are signoff's. Seed 70913 is used by no other
file of the project. Its run of 2026-12-26 on the merged netlist that signoff/bias.toml now simulates
(`taskset -c 2-7 make mc-startup JOBS=6`, 4 min 57 s) gave:

| corner | samples | met row 4 and release margin | lost runs | worst start-up (%) | lowest zero state (%) | lowest release margin (%) |
|---|---|---|---|---|---|---|
| ff_cold_low_rhigh | 300 | 300 | 0 | 0.000170614 (709130070) | 99.9998 (709130014) | 10.0382 (709130273) |
| sf_cold_low | 300 | 300 | 0 | 0.000146844 (709130260) | 99.9999 (709130004) | 6.37158 (709130273) |
| ss_cold_low | 300 | 300 | 0 | 0.000172103 (709130031) | 99.9998 (709130031) | 7.66448 (709130273) |
| ss_hot_low | 300 | 300 | 0 | 0.000102826 (709130298) | 99.9999 (709130004) | 5.07409 (709130273) |
| tt | 300 | 300 | 0 | 0.000112 (709130129) | 99.9999 (709130001) | 9.68887 (709130273) |

Every sample met row 4 and the release margin, no run was lost, and none needed the bench's retry.
The same seed on Magic's extraction of the same layout, before the netlist was merged (13 min 21 s),
gave:

| corner | samples | met row 4 and release margin | lost runs | worst start-up (%) | lowest zero state (%) | lowest release margin (%) |
|---|---|---|---|---|---|---|
| ff_cold_low_rhigh | 300 | 300 | 0 | 0.000170324 (709130111) | 99.9998 (709130037) | 10.1083 (709130291) |
| sf_cold_low | 300 | 300 | 0 | 0.00014224 (709130208) | 99.9999 (709130001) | 6.40819 (709130291) |
| ss_cold_low | 300 | 300 | 0 | 0.000167816 (709130050) | 99.9998 (709130027) | 7.74699 (709130291) |
| ss_hot_low | 300 | 300 | 0 | 0.000103658 (709130034) | 99.9999 (709130002) | 5.06345 (709130291) |
| tt | 300 | 300 | 0 | 0.000112869 (709130198) | 99.9999 (709130001) | 9.71382 (709130291) |

No run was lost there either. One run of the 1500 (ff_cold_low_rhigh sample 709130198) needed the
bench's retry of the supply ramp with a 5 ns step, and gave its figures with it. The earlier run on the schematic, with seed 52817 and before the layout
folded the rows (`make mc-startup SCHEMATIC=1 MC_STARTUP_SEED=52817` runs the same command on today's
schematic, whose folded rows draw other dice), gave:

| corner | samples | met row 4 and release margin | lost runs | worst start-up (%) | lowest zero state (%) | lowest release margin (%) |
|---|---|---|---|---|---|---|
| ff_cold_low_rhigh | 300 | 300 | 0 | 0.000167185 (528170091) | 99.9998 (528170010) | 10.9449 (528170172) |
| sf_cold_low | 300 | 300 | 0 | 0.000143027 (528170088) | 99.9999 (528170001) | 7.05017 (528170172) |
| ss_cold_low | 300 | 300 | 0 | 0.000167998 (528170068) | 99.9998 (528170068) | 8.51331 (528170172) |
| ss_hot_low | 300 | 300 | 0 | 0.000104601 (528170049) | 99.9999 (528170002) | 5.44315 (528170172) |
| tt | 300 | 300 | 0 | 0.000114596 (528170248) | 99.9999 (528170002) | 10.3181 (528170172) |

Every sample met row 4 and the release margin, and no run was lost. Seven of the 1500 runs needed the
bench's retry of the supply ramp with a 5 ns step, and each gave its figures with it.

The same command on the rails of 12 x 2/4 um, earlier the same day (14 min 17 s on six cores, 77
CPU-minutes), also met every sample and lost no run, with the lowest release margin 5.27 % at
ss_hot_low. Five of its runs needed the retry: the supply ramp of three, and at ff_cold_low_rhigh
sample 528170031 the operating points of both the forced start and the release from zero, which landed
on a root with s2 at -0.69 V, 103 V across the resistor body and about 0.7 A through the hold of s2. The
same draw with a scratch copy of the deck without the hold (not kept) also gave every figure, after
seven retries in six runs: that die landed there too, with s2 at -2.69 V and the current through the
junctions of M2, and one more die (sf_cold_low sample 528170036) landed in its forced start. The hold
narrows the root but does not shut it out, and the retry is what recovers such a run. The earlier
300-sample run (seeds 3001 to 3300 through a runner of our own, with the bench before this repair) lost
two runs of 1500, both on the second root.

## Planted faults

Each fault is a patch to a copy of the generator, applied by signoff, and the block's schematic is
rebuilt with `make bias-cell`. Results from the signoff run above (2026-12-26, two cores, sink rails of
20 x 2/8 um), except startup_release_below_stall, whose patch was strengthened after that run (below).

| entry | patch | row | on the schematic | on Magic's extraction | on the merged extraction |
|---|---|---|---|---|---|
| startup_removed | MSU1 to MSU4 left out | startup | caught, 99.9999 % at ff_cold_high | caught, 99.9998 % at ss_cold_low | caught, 99.9998 % at ss_cold_low |
| startup_removed_zero_state | the same | no_zero_state | caught, 0.00038 % at ss_cold_low_rlow | caught, 0.00037 % at ss_cold_low_rlow | caught, 0.00037 % at ss_cold_low_rlow |
| startup_early_release | MSU2 drawn as before the repair, two fingers of 2 / 1 um | release_margin_corners | miss, lowest 2.37 % at ss_hot_low (2.37 to 4.02 % over the five corners) against at least 1.2 % | miss, lowest 2.31 % at ss_hot_low (2.31 to 3.91 %) | miss, lowest 2.31 % at ss_hot_low (2.31 to 3.92 %) |
| startup_release_below_stall | MSU2 as sixteen fingers of 5 / 0.5 um (W/L 160, eighty times M1's) | release_margin_corners | caught, 0.141 % at ss_hot_low (0.141 to 0.312 % over the five corners) | caught, 0.128 % at ss_hot_low (0.128 to 0.313 %) | caught, 0.128 % at ss_hot_low (0.128 to 0.313 %) |
| sink1_halved | sink 1 with half the fingers in rail and cascode | ratio_band_out1 | caught, 3 sigma band 48.97 to 51.07 % over the five corners | caught, 48.86 to 51.21 % | caught, 49.06 to 50.99 % |
| sink1_halved_compliance | the same | compliance | miss, 0.107 % against 2 % | miss, 0.270 % at ss_cold_low_rlow, on the resistor model's second root | miss, 0.114 % at ff_cold_low_rhigh |
| sink1_cascode_halved | sink 1's cascode with half its fingers | compliance | miss, 0.188 % against 2 % | miss, 0.194 % at ff_cold_low_rhigh | miss, 0.194 % at ff_cold_low_rhigh |
| sink1_cascode_halved_band (out of the run, see below) | the same | ratio_band_out1 | miss, lowest edge 97.34 % at ff_cold_low_rhigh against at least 95.5 % | not run | not run |
| sink1_cascode_gate | sink 1's cascode gate on out1 instead of vcas | compliance | caught, 99.98 % at fs_cold_low | caught, 99.99 % at fs_cold_low | caught, 99.99 % at fs_cold_low |

The last two columns are from `signoff run signoff/bias.toml` of 2026-12-26 on the extracted layout
(section Layout), the first on Magic's netlist and the second on the merged netlist that signoff/bias.toml
now simulates (section The netlist that is signed off), with the benches' guards against the resistor
model's second root. The 0.270 % of the halved sink on Magic's netlist came from that root, with s2 at
1.53e8 V (docs/bias_benches.md, Supply current and sink currents). The layout faults are in section
Layout, Checks.

The compliance misses are the ones the plan and review case S1 expect: compliance is taken about each
output's own current at 0.9 V, so a sink halved as a whole, which keeps its current density, and the
steady offset of a halved cascode both divide out. The halved cascode was caught by the band row on
the rails of 12 x 2/4 um, at one corner and 0.6 points past its limit. On the rails of 20 x 2/8 um the
sink's sigma is about half (0.45 to 0.57 % for sink 1), the halved cascode moves the mean of sink 1 by
about 1 % (99.02 % at ff_cold_low_rhigh, against 99.97 % without the fault), and the band's lower edge
stays at 97.34 %. No row catches a halved cascode now, and the design is not weakened to catch it.
The two compliance misses stay entries of signoff/bias.toml and rows of signoff/pending. The band
entry sink1_cascode_halved_band is out of the run and commented in signoff/bias.toml: signoff's lock
check accepts pending rows only from the locked list, which holds no row for this own entry, so with
the entry in the run every CI run failed (the CI run on record of the stop at b54154f failed at
`signoff lock` on this row). Its figure above is its last run; it is a listed miss that no run repeats.

The early-release fault is a miss for a reason of its own. The old start-up lets go at 2.4 to 4.0 %
of the corner's current, and the release rows ask for twice the highest stall current of the loop,
1.2 %, because the loop has no low state above it (section Start-up under mismatch). The 5.7 % low
state that the plan expected the old start-up to let go below was the old bench's false operating
point. So the rows do not separate the old start-up from the new one, and we do not raise their limit
past what the loop's states support. The entry stays and is listed in signoff/pending with its figure.

An early release that is a defect, one under the stall current, is the entry
startup_release_below_stall. Its first patch drew MSU2 at W/L 80 and let go at 0.17 to 0.45 % on the
rails of 12 x 2/4 um, but at 0.27 to 0.62 % on the rails of 20 x 2/8 um (the signoff run above), which
is over the stall current at ff_cold_low_rhigh and tt. The margin is read on the outputs, and at a few
tens of nA a sink the larger rails, whose gates hold about three times the old capacitance, may lag
the core on the forced-down ramp. No run has checked that. The patch now draws W/L 160. Copied to a scratch tree and run with
`signoff sim signoff/bias.toml startup --schematic --samples 0` at the five corners (2026-12-26), it
lets go at 0.141 % (ss_hot_low), 0.206 % (sf_cold_low), 0.245 % (tt), 0.273 % (ss_cold_low) and
0.312 % (ff_cold_low_rhigh), the same figures that the fault entry read in the clean-clone CI run at
f9487f7, under the stall current of each (0.39 to 0.56 % at 10 us after release,
tests/loop_states.py on the rails of 12 x 2/4 um, not run again on the new rails). In the probe that led
to this entry row 4 still read at most 3.2 % (sf_cold_low), so row 4 alone would pass such a start-up.
Both early-release entries name our own row release_margin_corners, which runs five start-up benches
without mismatch, instead of the 160 runs of release_margin (787 s in the two-core clean-clone CI run
at commit 9646570, 21 s in the signoff runs of 2026-12-26).

In the first signoff run of the block the mismatch bench refused every sample of sink1_halved, because
it accepted a sink only within half to twice its design current and the halved sink sits at exactly
half. The bench now accepts 0.2 to 5 times a sink's share of the reference (docs/mismatch.md).

## Crossings

`make crossings` runs the current, supply, compliance and start-up benches on the extracted block at all
40 crossings of the ranges (five processes, 1.62 and 1.98 V, -40 and 110 C, passives high and low)
through `signoff sim` with signoff/crossings.toml, which tests/crossings.py writes from the locked
corners, and tests/crossings.py then judges each crossing (docs/crossings.md). In its run of
2026-12-26 on the merged netlist (`taskset -c 2,3 make crossings JOBS=2`, 71 s) the block started and
met every binding row at every crossing, no run lost a value, and every forced-start anchor lay within
0.01 % of the current bench's sink current. The worst figures were:

| row | worst | crossing | limit |
|---|---|---|---|
| line_regulation | 0.5560 %/V | x_sf_cold_low_rhigh | 3 %/V |
| compliance | 0.1124 % | x_ff_cold_low_rhigh | 2 % |
| startup | 0.00016 % | x_tt_cold_high_rhigh | 10 % |
| no_zero_state | 99.9999 % | x_ff_hot_high_rhigh | at least 90 % |
| supply_current | 18.596 uA | x_ss_hot_high_rlow | 35 uA |
| release (our own row's figure, without mismatch) | 3.85 to 30.18 % | x_ss_hot_low_rlow, x_ff_cold_high_rhigh | 1.2 to 50 % |

corner_spread (stretch) misses at the 20 crossings that are cold with high passives (3.36 to 3.43 uA)
or hot with low passives (7.84 to 8.01 uA). The run on the schematic before the layout (tests/crossings.py
writing its own decks, 2026-12-26) read 0.55606 %/V, 0.1062 %, 0.00014381 % and 18.591 uA at the same
crossings. No crossing needed to become a corner of signoff/bias.toml.

## Rules the block keeps

No row of the specification holds the sink current at the typical corner, so signoff/bias.toml carries
our own row sink_current_tt (each sink at tt, 1.8 V and 0.9 V within 10 % of 5 uA). A block whose M5
had M4's unit count instead of twice it would otherwise pass every relative row.

The mismatch bench divides each sink by the reference current, the summed drain currents of the PMOS
fingers whose drain is on iref (M5c here), found in the simulated netlist by net and device type and
checked against M5c's width. Dividing by the mean of the four sinks would read about 0.61 of the true
sigma (review cases C2 and S4, docs/mismatch.md).

Every wide-swing mirror is sized for ib = iref/4. A single nfet_01v8 sized for 0.22 V of overdrive at
1.25 uA (W = 0.5 um, L = 2 um) shows how far MWS moves when fed the full reference instead
(`make review-mws`, tests/cases/review/mws_overdrive.sp, tt, 27 C).

| ib | VGS (V) | VTH (V) | overdrive (V) |
|---|---|---|---|
| 1.25 uA (iref/4) | 0.7678 | 0.5477 | 0.2201 |
| 5 uA (iref) | 0.9926 | 0.5479 | 0.4447 |

## Open points

These are held by no row that signoff can list, because its lock check accepts only the pending rows
of the locked list, so they are kept here and in docs/review.md.

- The operating points of the current, supply and compliance benches still need `.nodeset` hints
  near the running state. What a plain operating point found at ff_hot_low, and what the old start-up
  bench's found under mismatch, was the res_xhigh_po model's second root (section Start-up under
  mismatch), not a state of the loop. Those benches do not yet check their nets against the rails as
  the start-up bench does.
- Exploratory runs (scratch decks, not kept) released the loop from a held pbias at every 50 mV
  between the normal state and VDD at tt_cold_high_rlow and fs_cold_high_rhigh, 300 us each. From the
  lowest currents, where the start-up fires, the sinks still swung by 5 to 50 % between 200 and 300 us,
  with the chosen MSU2 (a third of M1's W/L) as much as with the old one or with a sixth or a half,
  and less (5 %) with MSU3 and MSU4 at 4 um instead of 1 um.
  One such run ended at 70 % of the normal current while every probed net sat at its normal voltage,
  which points at the simulator rather than the circuit. Row 4 itself was met at every crossing and
  on every sample. Whether the loop rings after a start-up kick is not settled.
- The early-release fault is not caught (section Planted faults): the old start-up lets go at 2.2 to
  3.8 %, which already clears twice the highest stall current of the loop.
- The start-up bench's holds narrow the resistor model's second root but do not shut it out. One of
  the 1500 runs of `make mc-startup` on the extracted layout needed the bench's retry (seven on the
  schematic before the rows were folded), and a harder push towards the root on
  the test sizing ends as an error (tests/bias_bench.py, startup strong push, a listed miss).
- The sizing's predictions of rows 1 and 3 are off by more than 20 % (section Predictions against
  simulation), and its VT0 sigma reads 8 to 9 % under the mean of the four sinks, which the recorded
  300-sample runs now scale. None of these gaps is traced to its cause yet.
- No row catches a halved sink cascode since the rails were resized (section Planted faults).
- The drawn block (27708 um2) misses row 6's 15000 um2, and the estimate (about 10000 um2) past the
  8000 um2 of the stretch row area_stretch (section Layout, Area).
- The resistor is a single segment of 15.5 um. A segmented layout needs a length that divides on the
  5 nm grid.
- The extracted block is judged with capacitance only. Resistance was compared once, at tt on the
  current bench (docs/budget.md, The extracted block), and moved the sink currents by 0.17 %.
- The ripple stretch row reads 13 times more on the extracted block than on the schematic, from the
  wiring capacitance of the block's nets (section Layout, Rows after extraction). Spacing the VDD
  trunks from the bias nets' trunks would take about half of it away; nothing holds the row.
