# Sizing of the bias block

Every device of the bias block is sized by a script from gm/Id tables of the kit's own models, and
the result is written to sizing/bias.toml, which the block generator reads. The chosen design keeps
the architecture's loop (K = 4, 2.5 uA a core branch, 5 uA into iref and 1.25 uA into ib) with the
core and the PMOS mirror at L = 4 um, the NMOS cascode M2c and low-voltage PMOS cascodes on M3 to M6.
The sink rails are 20 fingers of 2/8 um, picked on simulated sigma (section Sigma against 300
samples). The design predicts row 1 at 0.41 %/V, row 3 at 0.13 %, row 5 at 18.4 uA and a sink sigma of
0.66 % at the worst Monte Carlo corner, scaled by the recorded runs (run size-5, listed at the end with
the other runs). The start-up lets go of the
loop at a predicted 4.5 to 15.6 % of the core current over the locked corners (run size-3).

Three files do the work, and two of their outputs are committed as generated files.

| file | what it does |
|---|---|
| sizing/gmid.py | sweeps nfet_01v8, pfet_01v8 and res_xhigh_po in ngspice and writes sizing/tables |
| sizing/size_bias.py | picks every device from targets, predicts the rows and writes sizing/bias.toml |
| sizing/mismatch_runs.toml | the 300-sample runs of the mismatch bench that scale the sigma prediction (written from `make mc`, not generated) |
| sizing/crosscheck.py | simulates a sized block at one corner and sets the predictions beside the simulation, or with `--startup` the start-up devices and their release |

Both generated outputs start with a line saying which script wrote them, and neither may be edited
by hand. When the kit or the lock changes, run `python3 sizing/gmid.py` and then
`python3 sizing/size_bias.py` and commit the tables and bias.toml together. tests/sizing_test.py
fails when bias.toml is not exactly what the script writes from the committed tables.

## The tables

Each table holds one device at one process and temperature. A single finger of W = 2 um (the
library's finger width) is swept at L = 0.5, 1, 2, 4 and 8 um, VSB of 0 and 0.5 V, VDS of 0.05, 0.1,
0.15, 0.2, 0.3, 0.5, 0.9, 1.4 and 2.0 V and VGS from 0.2 to 2.0 V in 50 mV steps. Each row gives the
current density (uA/um), gm/Id, gds/Id (our lambda) and the BSIM vdsat. For a pfet every voltage is
a magnitude (VSG, VSD, VBS). The script interpolates with monotone cubics in VGS and VDS and linearly
in VSB, and it refuses any lookup outside the grid rather than extrapolate.

The sweeps cover every distinct process and temperature of the locked corner list, which gives tt at
27 C and ss, ff, sf and fs each at -40 C and 110 C. We take all nine rather than only the extremes,
because the sizing predicts rows 1, 3 and 5 and the mismatch at every locked corner, and the nine
points cost only 18 ngspice runs. A res corner does not change a MOS table. The resistor table holds
res_xhigh_po at each of the kit's widths and two lengths, for res nom, high and low (the kit's tt, hh
and ll sections) at -40, 27 and 110 C. Each run has its own folder under build/sizing/gmid with one
ngspice thread, and the 21 runs take about 42 s on two cores (run gmid-1).

Two properties of the kit showed up in the tables and matter to anyone reading corners.

- The kit's sf section gives a fast nfet_01v8 and a slow pfet_01v8, against what its own header
  says. At L = 0.5 um, VGS 1.2 V, VDS 0.9 V and -40 C the nfet carries 87.7 uA/um at sf and 69.0 at
  fs, and the pfet 0.89 uA/um at sf and 3.34 at fs (run gmid-1). Corner names in the lock follow the
  kit's section names.
- ngspice applies no temperature coefficient to the body of res_xhigh_po, because the kit writes
  that resistor as a voltage-dependent expression and ngspice then ignores the model's tc1 and tc2.
  A 1.41 um by 20 um resistor reads 29587, 29591 and 29573 ohm at -40, 27 and 110 C (run gmid-1).
  Every figure of ours therefore has R flat over temperature, and the loop's current rises with
  temperature only through the transistors.

## How the devices are picked

The sizing works in three stages. Each stage builds its candidates, predicts every figure at all 14
locked corners and keeps the accepted candidate of least gate area. Ties go to the lower predicted
row 1 and then to the name, so the order in which candidates are listed never changes the choice.

1. The core. For each core length and each choice of cascodes (none, M2c alone, M2c with PMOS
   cascodes), M1 is sized for gm/Id 16 at tt, M2 gets K = 4 times its fingers, M3 and M4 are sized
   for gm/Id 12, M5 is twice M4 and M6 half of M4. R is trimmed so the loop carries 2.5 uA at tt.
   Until the sink has its own sizing, every core is judged with a provisional sink of 12 x 2/4 um
   rails, and `crosscheck.py --variant` uses the same one.
2. The sink. Rails of every table length of 2 um or more whose tt gm/Id lies near 16 to 18 are
   judged, smallest first, until one passes. Their finger count goes in steps of four. The reference
   and the four output rails are five equal devices in one common-centroid row of two-finger units,
   and each of them needs an even number of those units. A rail that passes the sink's own targets is
   then judged with the core once more, because MWS follows the rail's W/L and sets vcas, which is
   also the gate of the core cascode M2c (see Sigma against 300 samples).
3. The whole design is predicted once more and screened against every target. A design that fails
   stops the script with its reasons and writes nothing.

The targets come from the architecture and the reviews, and the limits from the locked specification.

| target | value | source |
|---|---|---|
| row 1, predicted at every corner | 1.5 %/V | design review of the first plan, R2 (the lock's limit is 3 %/V) |
| core length | 4 um or more | R2, which calls for long L |
| sink rail gm/Id at tt | 16 to 18 | R9 |
| sink sigma at tt, scaled | under 1 % | R9 |
| sink sigma at the Monte Carlo corners, scaled | 1.2 % | architecture, The bias block, and the schematic-step review, S3 |
| mean offset and 3 sigma, scaled, at the Monte Carlo corners | 4.0 % | architecture, Row 2 margin after extraction, and review T4 |
| sink offset at the Monte Carlo corners | 0.9 % | schematic-step review, S3 |
| mean and 3 sigma of each sink | within the band rows (95.5 to 104.5 %) | lock |
| row 3 at every corner | 2 % | lock |
| rail VDS over vdsat at every corner | 1.2 | architecture, Devices and primitives |
| current into VDD | 12 uA at tt, 23 uA at the worst corner | R8 |
| core branch, sink reference, MWS bias (worst corner) | 4, 8 and 2 uA | architecture, branch budget |
| start-up pull-up at tt | 0.5 uA | R8 |
| start-up and PMOS cascode bias together | 2.5 uA at tt, 4 uA worst | architecture, branch budget |
| start-up release at every corner, in % of that corner's core current | 1.2 to 50 % | twice the highest stall current of the loop (0.597 % at ff_cold_low_rhigh sample 32, rounded up to 0.6 %, docs/bias.md), and half the core current |
| every core and PMOS device | VDS above vdsat at every corner | |

The architecture's budget table allows 15 uA in total at tt and 25 uA at the worst corner. The
sizing holds the review's tighter 12 and 23 uA, so it meets both.

Inside a group the choices are fixed by rule. Cascodes are 1 um long. The sink cascodes are sized
for gm/Id 20 at tt, and M2c is the same device as a sink cascode, so it runs at half their current
density and M2's drain sits a little above the rails' drains. The PMOS cascodes are sized for gm/Id
14 and follow the rails' 2:2:4:1 ratio. Mnb, the NMOS that feeds the PMOS cascode bias from nbias,
is an eighth of M1's W/L (0.37 uA at tt). Mpb, the diode that makes vpc, is the widest W/L among two
or four fingers of 0.5, 1 or 2 um, 8 to 20 um long, that keeps M3 and M4 at 1.5 times vdsat at every
corner. It is drawn as the bias device of the PMOS mirror cell, a row of two-finger units without
series chains, so its finger count is even. We use 1.5 rather than the rails' 1.2 because a PMOS
mirror right at its knee has a gds/Id of 1 to 2 /V (the pfet_01v8 table at L = 4 um, run gmid-1),
which the cascode cannot hide. MWS follows the library's wide-swing rule, two 0.5 um fingers at a
W/L of the reference rail's over 40, fed at ib = iref/4. MSU1 is a chain of 0.42 um by 20 um pfets
long enough for about 0.1 uA at tt, since the kit's model bins end at L = 20 um. MSU2 has M1's length
and a third of M1's W/L in one finger (section The start-up). R is res_xhigh_po at 1.41 um, wide
enough that its own mismatch is about 1 % of R. The 1 pF decoupling capacitor on pbias is four 11 um
units of cap_mim_m3_1.

## The chosen devices

W and L are per finger in um. A device of n fingers is n kit instances in parallel, and a chain is
that many instances in series inside each finger. Currents and gm/Id are at tt (run size-5).

| device | fingers x W / L | Id (uA) | gm/Id | VDS / vdsat | role |
|---|---|---|---|---|---|
| M1 | 4 x 2 / 4 | 2.50 | 16.1 | 6.1 | diode at nbias |
| M2 | 16 x 2 / 4 | 2.50 | 20.7 | 2.35 | K = 4, source on R |
| M2c | 8 x 2 / 1 | 2.50 | 21.6 | 7.3 | NMOS cascode, gate on vcas |
| M3, M4 | 8 x 2 / 4 | 2.50 | 11.9 | 1.6 | PMOS mirror |
| M5 | 16 x 2 / 4 | 5.00 | 11.9 | 1.6 | into iref |
| M6 | 4 x 2 / 4 | 1.25 | 11.9 | 1.6 | into ib (vcas) |
| M3c, M4c | 4 x 2 / 1 | 2.50 | 14.3 | 7.9 to 8.3 | PMOS cascodes, gate on vpc |
| M5c | 8 x 2 / 1 | 5.00 | 14.3 | 8.5 | |
| M6c | 2 x 2 / 1 | 1.25 | 14.3 | 6.6 | |
| Mnb | 1 x 2 / 4, chain of 2 | 0.37 | 15.1 | 4.4 | feeds Mpb from nbias |
| Mpb | 2 x 1 / 18 | 0.37 | 6.1 | 4.8 | diode, makes vpc |
| MSU1 | 1 x 0.42 / 20, chain of 5 | 0.08 | | | pull-up of x, gate on VSS |
| MSU2 | 1 x 2.665 / 4 | | | | pulls x down once nbias is up |
| MSU3, MSU4 | 1 x 0.42 / 1 | | | | pull pbias and vpc to VSS while x is high |
| sink M1, M2 | 20 x 2 / 8 | 5.00 | 16.8 | 2.0 | rails, 320 um2 each |
| sink M3, M4 | 8 x 2 / 1 | 5.00 | 19.9 | 5.7 | cascodes, gate on vcas |
| sink MWS | 2 x 0.5 / 8 | 1.25 | 6.5 | 3.2 | diode at vcas |
| R | 1.41 um by 15.58 um (11.05 squares) | | | | 23.06 kohm at tt |
| C | 4 units of 11 um | | | | 0.99 pF, pbias to VDD |

The gate area of the core, mirrors, cascodes and start-up is 605 um2 (run size-3) and that of the
sink 1688 um2 (run size-5). `python3 sizing/area.py` estimates the layout from these areas
(docs/bias.md, Area).

## Predictions

From run size-5. Row 1 is taken at VDD 1.8 V and row 3 at 1.8 V, as their benches run, each with the
corner's process, temperature and res. Row 5 and the sigma are taken at the corner's own VDD. The
sigma rows give the VT0 prediction and, below it, the same scaled by the recorded runs.

| figure | tt | worst | worst corner | limit |
|---|---|---|---|---|
| row 1 line regulation (%/V) | 0.23 | 0.41 | ss_cold_low | 3.0 |
| row 3 compliance (%) | 0.06 | 0.13 | ss_cold_low | 2.0 |
| row 5 current into VDD (uA) | 11.70 | 18.43 | ss_hot_high_rlow | 35 |
| sink sigma, ratio to the reference (%) | 0.45 | 0.58 | ff_cold_low_rhigh | 1.5 |
| the same, scaled | 0.51 | 0.66 | ff_cold_low_rhigh | 1.2 (our target) |
| sink offset, mean ratio less 100 (%) | 0.03 | 0.06 | ff_cold_low_rhigh | |
| mean offset plus 3 sigma, scaled (%) | 1.56 | 2.02 | ff_cold_low_rhigh | 4.0 (our target), 4.5 |
| sink current (uA) | 5.00 | 3.35 to 7.90 | | |
| rail VDS over vdsat | 2.00 | 1.91 (lowest) | ss_hot_low | 1.2 |
| start-up release, % of the core current | 9.53 | 4.47 (lowest), 15.62 (highest) | ff_hot_low, ff_cold_high | 1.2 to 50 |

At the other Monte Carlo corners the VT0 sigma is 0.57 % (ss_cold_low), 0.55 % (fs_cold_low) and
0.53 % (ff_cold_high). The sink current spread of -33 % and +58 % is close to the feasibility study's and
misses the corner_spread stretch row, as the architecture (section The bias block) expects. The script
also prints the absolute sigma of a sink's current from mismatch (2.3 % at tt), which no row holds but
which grows to 6.6 % with a 1 um core. bias.toml lists every figure at every corner under
[prediction.corner].

Each prediction comes from the tables through the following formulas.

- Operating point. The loop current I is the root of VGS1(I1) = VGS2(I, VDS2, VSB = I R) + I R,
  with I1 = I times the table current ratio of M3 over M4 at their own VSD. Every stacked node (the
  drain of M2 under M2c, the PMOS cascode sources, the rail drains under the sink cascodes) is solved
  from the table currents of the two devices that share it. Nothing uses the square law.
- Row 1. The loop moves by S = (lambda3 A3 / gm1 + lambda2 dVDS2 / gm2) / (R + (1 + gmb2 R) / gm2 -
  1 / gm1) per volt of VDD, and M5 adds lambda5 A5, so row 1 = 100 |S + lambda5 A5|. Here lambda is
  gds/Id at the device's own VDS, A = gds / (gm + gmb) of the PMOS cascode above the device (1 without
  one), dVDS2 = gds2c / (gm2c + gmb2c) plus the small move of vcas through M6 and MWS, and gmb comes
  from the VSB chord of the table. In weak inversion 1 / (gm1 R) = 1 / ln 4 = 0.72, the factor that
  the beta-multiplier feasibility study (section Answers) found in its sweeps.
- Row 3. The output stack (rail at the reference's gate voltage, cascode on vcas) is solved from the
  tables at 0.4, 0.45, 0.5, 0.6, 0.9, 1.2 and 1.4 V, and the largest change from the 0.9 V current is
  taken.
- Row 5. The sum of the currents of M3, M4, M5, M6, Mnb and MSU1 at the solved operating point.
- Mismatch. Sigma = sqrt(2) (gm/Id)rail x 3.356 mV um / sqrt(W L) of one rail, in quadrature with the
  sink cascode's share, sqrt(2) (gds/Id)rail x 3.356 mV um / sqrt(W L) of one cascode, scaled by
  gm / (gm + gmb). W is the whole device, because the kit draws VT0 once per instance, so n fingers
  average n draws. M5's own mismatch cancels because the bench divides by M5's current.
- Offset. The table current of an output at 0.9 V over that of the reference side.
- Start-up release. MSU1's current with VSG = VDD and x at VDD/2, the gate voltage at which MSU2
  carries that current with VDS = VDD/2, and M1's current as a diode at that gate, over M1's current
  at the corner's operating point.

Four devices lie off the tables' grid. MWS (0.5 um), Mpb (1 um) and MSU1 (0.42 um) have narrower
fingers than the tables' 2 um and MSU2 (2.665 um) a wider one, and their currents are taken as the
2 um density times their width. For the start-up devices this is the main error of the prediction
(section The start-up). Mpb and MSU1 are longer than 8 um, so their currents are scaled from the
longest table length as W/L.
The predicted vcas comes out 12 to 36 mV low (run cross-1), which puts the predicted rail VDS on the
safe side. vpc is not compared in the cross-check.

## Sigma against 300 samples

The mismatch prediction counts the VT0 spread of the rails and the sink cascodes, and on the schematic
it reads low. With 50 samples a sink's sigma carries about 10 % of sampling error, so the rails are
sized on 300-sample runs of the mismatch bench instead (`make mc`, seed 40637, all five Monte Carlo
corners). sizing/mismatch_runs.toml records each corner of each run with its rail and the sigma of
the four sinks. At each corner the script takes the worst sink over the prediction for the same rail,
and keeps the largest ratio over the runs, so a later run can raise a corner's scale but never lower
it. The scaled sigma is then held to 1.2 % at every Monte Carlo corner (and 1 % at tt), and the
predicted offset plus three scaled sigma to 4.0 %. The script stops with exit 2, and writes nothing,
when the file is missing or garbled, a run has fewer than 300 samples or other than four sinks, or a
Monte Carlo corner has no run.

| rail | run | corner | predicted (%) | mean of the four sinks (%) | worst sink (%) | worst over predicted |
|---|---|---|---|---|---|---|
| 12 x 2/4 um | mc-1 | tt | 0.858 | 0.930 | 0.963 | 1.122 |
| 12 x 2/4 um | mc-1 | ff_cold_low_rhigh | 1.097 | 1.183 | 1.226 | 1.118 |
| 20 x 2/8 um | mc-2 | tt | 0.446 | 0.487 | 0.511 | 1.146 |
| 20 x 2/8 um | mc-2 | ff_cold_low_rhigh | 0.575 | 0.625 | 0.654 | 1.137 |

The standard error of a sigma from 300 samples is sigma / sqrt(2 x 299), 4.1 % of its value. The
worst of four sinks reads 3.5 to 4.8 % above their mean, about one standard error, which is what
picking the worst of four draws adds. The mean of the four sinks lies 8 to 9 % above the prediction
at both corners and for both rails, twice the standard error of one sink, so that part is the
prediction's own bias and not the draw. We have not traced it further. The scale now in use is 1.14 to
1.15 at the five corners (sizing/bias.toml, [prediction.sigma_scale]).

The 12 x 2/4 um rail scales to 1.25 % at ff_cold_low_rhigh and is refused, as mc-1 itself shows
(1.226 % for sink 2, and 1.217 % at ss_cold_low). The next rail by area, 16 x 2/4 um, runs at gm/Id 18.7
at tt, over the 16 to 18 of R9. In a scratch copy of the script with that ceiling at 19 (run size-6) it
passed the sink's own targets at 1.12 % scaled, but the whole design then predicted row 1 at
1.65 %/V against the 1.5 %/V target. MWS follows the rail's W/L, so a wider rail lowers vcas (by about
40 mV), and vcas is also the gate of M2c, which leaves M2 less VDS (0.120 V at ss_cold_low against
0.143 V). The script now judges each rail that passes its own targets together with the core, for this
reason. The next rail, 16 x 2/8 um, runs at gm/Id 15.7 and is refused by R9's floor. 20 x 2/8 um passes
everything: gm/Id 16.8, a W/L of 5 against the old 6 (so vcas rises and row 1 improves to 0.41 %/V
predicted), and 0.66 % scaled sigma at the worst corner, which mc-2 confirms at 0.654 %. It costs 1600
um2 of rail gate against 480 um2.

Two fixes to the solver came with this. The reference side of the wide-swing mirror is solved for the
rail's VDS on a bracket whose top can put the cascode's VDS under the tables' 50 mV, where the sink
cascode carries next to nothing, and the solver now treats it so instead of stopping. And the loop
current is solved in log(I), where exp(log(I)) is not always I, so a root that sat exactly on the
bracket's end was lost while R was trimmed for the 16-finger rail. The bracket is now widened by
1e-6 in log(I).

## Long L against PMOS cascodes

The design review (R2) expected long L to bring row 1 under 1.5 %/V and asked for PMOS cascodes only if
it could not. The feasibility study had already shown that the NMOS cascode M2c is needed first. The
table compares our own candidates, each sized by the rules above. The worst figure is predicted over
all 14 corners (run size-1, gate areas from run size-3), and the simulated ones come from the
schematic at the three locked corners with nominal res (run r2-1, predicted figure first).

| core | cascodes | row 1 worst, predicted (%/V) | tt | sf_cold_low | fs_cold_low | gate (um2) | current sigma (%) |
|---|---|---|---|---|---|---|---|
| L = 1 | none | 19.99 | 16.27 / 16.17 | 19.99 / 19.89 | 19.24 / 19.14 | 100 | 6.3 |
| L = 2 | none | 15.57 | 12.17 / 12.18 | 15.51 / 15.56 | 15.10 / 15.13 | 157 | 4.2 |
| L = 4 | none | 11.06 | 8.54 / 8.55 | 10.93 / 11.06 | 10.72 / 10.81 | 501 | 2.3 |
| L = 8 | none | 8.46 | 6.52 / 6.28 | 8.31 / 8.16 | 8.19 / 8.03 | 1877 | 1.5 |
| L = 1 | M2c | 6.05 | 5.30 / 5.25 | 5.83 / 5.73 | 6.05 / 5.82 | 116 | 6.7 |
| L = 2 | M2c | 3.01 | 2.52 / 2.48 | 2.89 / 2.81 | 3.00 / 2.80 | 173 | 4.4 |
| L = 4 | M2c | 2.62 | 2.00 / 1.94 | 2.45 / 2.36 | 2.51 / 2.30 | 517 | 2.4 |
| L = 8 | M2c | 1.55 | 1.07 / 1.01 | 1.43 / 1.34 | 1.45 / 1.26 | 1893 | 1.5 |
| L = 1 | M2c and PMOS | 0.68 | 0.41 / 0.71 | 0.64 / 1.02 | 0.59 / 0.75 | 232 | 6.6 |
| L = 2 | M2c and PMOS | 0.59 | 0.33 / 0.51 | 0.55 / 0.73 | 0.53 / 0.57 | 262 | 4.4 |
| L = 4 | M2c and PMOS | 0.55 | 0.30 / 0.40 | 0.51 / 0.61 | 0.48 / 0.46 | 605 | 2.4 |
| L = 8 | M2c and PMOS | 0.52 | 0.27 / 0.52 | 0.48 / 0.90 | 0.45 / 0.95 | 1956 | 1.5 |

Long L alone never gets near the goal, since M2's drain follows pbias and so VDD. With M2c, L = 8 um
just misses it by prediction (1.55 %/V) and meets it in simulation (1.34 %/V at the worst corner we
could simulate), but at three times the gate area of the L = 4 um core with PMOS cascodes, which
predicts 0.55 %/V. The cascoded L = 4 um core is chosen. The short cascoded cores are smaller still
and would pass row 1, but the script refuses them under R2's long L. Their absolute current sigma is
4 to 7 %. Without PMOS cascodes the predictions follow the simulation within 10 % for every
candidate except L = 8 um with M2c at fs_cold_low, which is predicted 15 % high. With PMOS cascodes
they lie between 0.48 and 1.05 times the simulated figure and mostly below it, because the small
remainder depends on gds/Id near the PMOS knee. The worst case is L = 8 um, which simulates at about
twice its prediction and worse than L = 4 um.

## The start-up

MSU1 keeps its size, five 0.42 um by 20 um pfets in series with the gate on VSS. The tables put it at
83 nA at tt with x at VSS. MSU2 has M1's length and a third of M1's total W/L in a single finger.
With M1 at 4 x 2/4 um (W/L 2), that gives W/L 2/3, or 2.665 um by 4 um on the 5 nm grid. MSU2 and M1
share nbias, so MSU2 outpulls MSU1 once M1 carries about three times MSU1's current, near a tenth of
the core current at tt. Below that current x rises and MSU3 and MSU4 pull pbias and vpc down again.
The original MSU2 of two 2 um by 1 um fingers had twice M1's W/L and let go at about 1.7 % of the core
current by the square law.

The repair first gave MSU2 a sixth of M1's W/L (1.335 um by 4 um). On the schematic that MSU2 let go
at 44.7 % at ff_cold_high (run su-1), close to the 50 % ceiling, and at 52.6 to 70.0 %, past it, at
the five crossings that pair -40 C with 1.98 V and high passives. At tt_cold_high_rlow the current bench's operating point landed with the
start-up half on (x at 0.75 V), and a transient from there kept swinging as the start-up turned on
and off (docs/crossings.md). A third of M1's W/L halves the threshold, and every crossing now lets go
between 4.0 and 30.9 %.

We call the M1 current at which x passes VDD/2 the release threshold, in % of the corner's own M1
current at its operating point. The script refuses a design whose threshold lies above 50 % or below
1.2 % at any locked corner. The floor keeps the start-up on, with a factor of two to spare, in every
state from which the loop alone would not reach 90 % within 10 us (up to 0.597 % of its current), and
the ceiling keeps it well off at the operating point. Because the start-up bench reads the release
where x passes VDD/2, the prediction takes MSU1 and MSU2 there and not with x at VSS as in row 5.

| corner | release (%) | corner | release (%) |
|---|---|---|---|
| tt | 9.53 | sf_cold_low | 5.58 |
| ss_cold_low | 7.38 | sf_hot_high | 9.80 |
| ss_hot_low | 5.84 | fs_cold_low | 7.82 |
| ff_cold_high | 15.63 | fs_hot_high | 11.51 |
| ff_hot_high | 9.06 | ss_cold_low_rlow | 5.05 |
| ff_hot_low | 4.46 | ff_hot_high_rhigh | 13.29 |
| ss_hot_high_rlow | 8.20 | ff_cold_low_rhigh | 8.44 |

These are the predictions of run size-3. The threshold is highest at ff_cold_high, where the high
supply drives MSU1 hardest (133 nA at x = VDD/2, run su-4). It is lowest at ff_hot_low, which is the
corner we watch for the floor. There MSU1 sees only 1.62 V (60 nA) while the hot fast core runs M1 at
3.9 uA, so the pull-up is weakest against the core current. MSU1 alone is weakest at sf_cold_low
(39 nA, run su-2), but the cold core runs M1 at only 2.0 uA there, so that threshold is 5.58 %.

We ran the start-up bench on the schematic at tt, ff_hot_low, ff_cold_high and ss_cold_low (run su-3).
`crosscheck.py --startup` sets the script's currents beside ngspice's for the same devices at the same
voltages, and works the release formula again with ngspice's currents in place of the tables (run
su-4). Each current is at x = VDD/2 and, for MSU2, at the predicted release gate. The 2 um rows are
the same devices drawn with 2 um fingers and scaled back to the drawn width. At ss_cold_low
crosscheck.py stopped on the kit's model check (Pclm of MSU1's bin is negative at -40 C), so that
column came from the same deck run with `set ng_nomodcheck`, as signoff runs it (run su-5). The
sizing's ngspice runs now set it too, and `python3 sizing/crosscheck.py --startup --corner
ss_cold_low` gives the same 10.19 % (2026-12-25).

| figure | tt | ff_hot_low | ss_cold_low | ff_cold_high |
|---|---|---|---|---|
| release, predicted (%) | 9.53 | 4.46 | 7.38 | 15.63 |
| release, the formula with ngspice's devices (%) | 11.99 | 5.89 | 10.19 | 22.00 |
| release_margin_pct of the start-up bench (%) | 11.49 | 5.63 | 9.61 | 21.16 |
| bench over prediction | 1.21 | 1.26 | 1.30 | 1.35 |
| MSU1 predicted, and MSU2 at the predicted gate (nA) | 82.5 | 60.0 | 42.9 | 133.0 |
| MSU1 as drawn (nA) | 107.4 | 80.8 | 62.1 | 188.8 |
| MSU1 with 2 um fingers (nA) | 80.7 | 58.1 | 41.4 | 131.7 |
| MSU2 as drawn (nA) | 85.5 | 61.3 | 45.0 | 134.4 |
| MSU2 with a 2 um finger (nA) | 82.4 | 60.0 | 42.8 | 132.7 |

The bench reads 1.21 to 1.35 times the prediction, and nearly all of that comes from MSU1's narrow
fingers. The start-up bench of 2026-12-26 (one transient for the forced start and the ramp, Gear
integration) reads 11.48, 5.64, 9.65 and 21.16 % at the same corners in `signoff run
signoff/bias.toml` of that day, the same ratios to within 0.01. The script takes the 2 um table density times 0.42 um, but the drawn chain carries 30 % (tt)
to 45 % (ss_cold_low) more, and 51 % at sf_cold_low (run su-2). The same chain with 2 um fingers comes
within 1 to 4 % of the prediction, so treating the five segments as one 100 um device scaled from the
8 um table holds, and the narrow width is what the tables miss. MSU2 now works the other way. Its
single 2.665 um finger carries 1.3 to 5.1 % more than a 2 um finger at the same bias (the 1.335 um
finger carried 1.5 to 7 % less), which lowers the threshold a little and takes back part of MSU1's
excess. The 2 um finger agrees with the table within 0.2 %.

With ngspice's device currents the formula still lies above the bench, which reads 3.8 to 5.7 % lower.
Copies of the bench deck at the same four corners with the currents of M1, MSU1 and MSU2 saved (run
probe-2) account for most of that. When x passes VDD/2 it is still rising, so MSU2 carries 2.5 to
4.7 % less than MSU1 (102.9 against 106.4 nA at tt). The summed outputs run about 1 % above M1's own
share (11.49 against 11.37 % at tt), and M1's normal current in the bench is 2.52 uA against the
predicted 2.50 uA. MSU1 carries 0.7 to 1.4 % less in the bench deck than in crosscheck's, which we did
not look into. An earlier run gave MSU1 107.7 nA at tt with x at VSS, against the 82.8 nA in row 5's
prediction (run probe-1, MSU1 alone, so it holds for either MSU2). That is about 25 nA of the 60 nA by
which the simulated supply current lies above the prediction at tt (run cross-1).

Note that the script screens the prediction, so its 50 % ceiling would pass a design that simulates at
up to about 68 % at ff_cold_high. The margin comes from the size of MSU2, with the bench at 21.2 % at
ff_cold_high and 5.6 % at ff_hot_low. The bench was run without mismatch (`--samples 0`), and the other
ten locked corners were not simulated for the release here.

## Checks against ngspice

tests/sizing_test.py is meant for `make test` and takes about 50 s on two cores of a shared machine
(run test-3). It runs a fresh sizing beside its other checks and fails when that differs from the
committed bias.toml.

| check | table or prediction | ngspice | limit |
|---|---|---|---|
| gm/Id of nfet_01v8, L = 1 um, VGS 0.615 V, VDS 0.62 V (off the grid) | 19.213 /V | 19.208 /V (+0.02 %) | 2 % |
| core current of the chosen design at tt, vcas and vpc held at their predicted values | 2.500 uA | 2.510 uA (-0.42 %) | 10 % |
| gds/Id of pfet_01v8, L = 4 um, VSG 1.08 V, VSD 0.4 V, against a drain sweep of +-10 mV | 0.0244 /V | 0.0234 /V (+4.1 %) | 10 % |
| MSU1 with 2 um fingers at tt, x at VDD/2, scaled to 0.42 um | 82.5 nA | 80.7 nA (+2.2 %) | 5 % |
| a 2 um finger of MSU2's length at the predicted release gate, tt, scaled to 2.665 um | 82.5 nA | 82.4 nA (+0.1 %) | 5 % |

The same script holds the sizing's own rules. Every budget refuses the chosen design when set 0.01 uA
under what the design needs and accepts it 0.01 uA above, and 12.01 uA at tt is refused against
12 uA. Candidates listed in either order give the same pick. A missing table, a garbled number, a
table cut short and a table without its marker line each stop size_bias.py with exit status 2 and
the table's name, and no bias.toml is written. A sizing file without MSU2, or with a garbled MSU2
width, is refused with the device's name.

For the start-up, the release at tt is set beside a hand calculation from the same tables, MSU1's
82.5 nA times M1's W/L over MSU2's, which gives 9.91 % against the script's 9.53 % (limit 5 %). The
difference is MSU2's higher VDS, which lets it carry 4.0 % more than M1 at the same gate (0.52 V).
MSU2 is then moved along the 5 nm grid to each limit, with every other device as sized. At 0.845 um
the release reaches 50.11 % at ff_cold_high and the design is refused, and at 0.85 um (49.81 %) it is
accepted. At 9.78 um the lowest release is 1.2006 % at ff_hot_low and the design is accepted, and
at 9.785 um (1.1999 %) it is refused (run test-4, `python3 tests/sizing_test.py` of 2026-12-25, after
the floor moved from 1.16 to 1.2 % with the stall current of the last loop-state runs). These edges
do not depend on MSU2's own size. With the sink rails of 20 x 2/8 um they lie at 0.845 and 0.85 um
(50.07 and 49.78 %) and at 9.795 and 9.8 um (1.2005 and 1.1999 %) (run test-5).

The whole chosen block was also simulated at the five locked corners with nominal res (run cross-1).

| figure | tt | sf_cold_low | fs_cold_low | sf_hot_high | fs_hot_high |
|---|---|---|---|---|---|
| current into VDD (uA), predicted / simulated | 11.70 / 11.76 | 9.35 / 9.37 | 9.29 / 9.42 | 14.89 / 14.96 | 14.89 / 15.00 |
| out1 at 0.9 V (uA) | 5.002 / 5.048 | 4.006 / 4.037 | 3.975 / 4.045 | 6.373 / 6.426 | 6.363 / 6.430 |
| row 1 (%/V) | 0.301 / 0.396 | 0.515 / 0.611 | 0.483 / 0.462 | 0.212 / 0.350 | 0.195 / 0.289 |
| row 3 (%) | 0.115 / 0.084 | 0.162 / 0.132 | 0.175 / 0.105 | 0.097 / 0.082 | 0.098 / 0.076 |
| vcas (V) | 0.806 / 0.830 | 0.763 / 0.775 | 0.822 / 0.855 | 0.808 / 0.822 | 0.868 / 0.904 |

Row 1 is predicted low at four of the five corners, by as much as 40 % at sf_hot_high, and row 3 is
predicted high at all five. The simulated row 1 stays under half of the 1.5 %/V goal at these corners.

The corners with res high or low were not simulated here, because the kit's library has no section
that pairs a FET corner with a res corner. The mismatch sigma was not simulated here either. The
feasibility study's Monte Carlo (section Mismatch and area) scaled the same way, as 1 / sqrt(W L) of
the rails at a fixed W/L, and the benches' own Monte Carlo is what row 2 is judged on.

## For the block generator

sizing/bias.toml has one table per device. [device.NAME] holds the core, the PMOS mirror and its
cascodes, Mnb, Mpb and the start-up devices, and [sink.NAME] holds the wide-swing mirror (M1 the
reference rail, M2 each output rail, M3 and M4 their cascodes, MWS). Each has dev, w_um (one finger),
l_um (one instance), fingers and, for a chain, series. [resistor.R] has w_um, l_um and squares,
[capacitor.C] has units and unit_um, and [design] has the cascode choice ("np"), K and the design
currents. The sink's rails and cascodes have their own W and L (2/4 and 2/1).

## Runs

All runs were made on 2026-12-25 from the repository root, pinned to two cores with `taskset -c 0,1`,
on a machine that other jobs were using at the same time.

| run | command | time |
|---|---|---|
| gmid-1 | `python3 sizing/gmid.py` | 42 s wall, 76 s CPU |
| size-1 | `python3 sizing/size_bias.py` | 33 s |
| cross-1 | `python3 sizing/crosscheck.py --corner tt --corner sf_cold_low --corner fs_cold_low --corner sf_hot_high --corner fs_hot_high` | 28 s |
| r2-1 | `for v in L1_plain L2_plain L4_plain L8_plain L1_n L2_n L4_n L8_n L1_np L2_np L4_np L8_np; do python3 sizing/crosscheck.py --variant $v --corner tt --corner sf_cold_low --corner fs_cold_low; done` | 3 min 23 s |
| test-1 | `python3 tests/sizing_test.py` | 45 s wall, 45 s CPU |
| size-2 | `python3 sizing/size_bias.py` with MSU2 at a sixth of M1's W/L (1.335/4 um), every figure of size-1 unchanged apart from MSU2, the gate areas and the new start-up release | 47 s |
| su-1 | `make bias-cell`, then `signoff sim signoff/bias.toml startup --corner tt,ff_hot_low,sf_cold_low,ff_cold_high --schematic --samples 0 -j 2 --out build/signoff/release`, MSU2 at 1.335/4 um | 23 s |
| su-2 | `python3 sizing/crosscheck.py --startup --corner tt --corner ff_hot_low --corner sf_cold_low --corner ff_cold_high`, MSU2 at 1.335/4 um | 2 s |
| probe-1 | `ngspice -b` in a scratch folder on copies of su-1's deck at tt and ff_hot_low, forced sweep only, with the currents of M1, MSU1 and MSU2 saved, and on a deck of MSU1 alone with x at VSS at tt (neither deck is kept) | about 10 s |
| test-2 | `python3 tests/sizing_test.py`, MSU2 at 1.335/4 um | 80 s wall, 76 s CPU |
| size-3 | `python3 sizing/size_bias.py` with MSU2 at a third of M1's W/L (2.665/4 um), every figure of size-1 unchanged apart from MSU2, the gate areas and the start-up release; repeated with `--out build/sizing/size3.toml`, which wrote a file identical to bias.toml | 44 s |
| su-3 | `CARGO_HOME=/work/main/.cargo-home make bias-cell`, then `signoff sim signoff/bias.toml startup --corner tt,ff_cold_high,ff_hot_low,ss_cold_low --schematic --samples 0 -j 2 --out build/signoff/release3`; the same command with `-j 4 --out build/signoff/rel3` gave the same four release figures | 11 s |
| su-4 | `python3 sizing/crosscheck.py --startup --corner tt --corner ff_hot_low --corner ff_cold_high --corner ss_cold_low`, which stopped at ss_cold_low on the model check and exited with 1 | 24 s |
| su-5 | crosscheck's start-up check called from a scratch script that adds `set ng_nomodcheck` to the .spiceinit, at ss_cold_low and tt (tt the same as su-4 to the digit; the script is not kept) | about 5 s |
| probe-2 | `ngspice -b` on copies of su-3's decks at its four corners, with 0 V sources in series with M1's source, MSU1's drain and MSU2's source, each current read where x first rises through VDD/2 (the decks are not kept) | about 40 s |
| test-3 | `python3 tests/sizing_test.py`, 31 checks passed | 49 s wall, 70 s CPU |

Runs of 2026-12-26, from the repository root on a machine with 8 cores, where `make mc` used six
(`JOBS=6`, pinned with `taskset -c 2-7`). `make mc` then ran on the schematic with seed 40637, which is
`make mc SCHEMATIC=1 MC_MISMATCH_SEED=40637` today; since the block's layout exists it runs on the
extracted layout with seed 18251 (docs/bias.md, Mismatch on 300 samples).

| run | command | time |
|---|---|---|
| mc-0 | `signoff sim signoff/bias.toml mismatch --schematic --samples 300 --seed 40637 --out build/mc_mismatch_r12 -j 6`, rails of 12 x 2/4 um, before the bench's clamps on s2; lost 3 runs of 1500 (docs/mismatch.md) | about 9 min |
| mc-1 | `make mc JOBS=6`, rails of 12 x 2/4 um, with the clamps; no run lost | about 10 min |
| size-4 | `python3 sizing/size_bias.py` with mc-1 alone in sizing/mismatch_runs.toml; picked 20 x 2/8 um | 47 s |
| mc-2 | `make mc JOBS=6`, rails of 20 x 2/8 um; every sink met 1.2 % and 4.0 % at every corner, no run lost | about 11 min |
| size-5 | `python3 sizing/size_bias.py` with mc-1 and mc-2; the same devices as size-4, only the scales and scaled figures changed; this wrote the committed sizing/bias.toml | 47 s |
| size-6 | size-4 in a scratch copy of the script with the sink gm/Id ceiling at 19 instead of 18 (not kept) | 47 s |
| test-5 | `python3 tests/sizing_test.py`, 46 checks passed | 44 s wall |
