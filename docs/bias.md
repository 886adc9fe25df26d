# The bias block (not built yet)

The bias block is a constant-gm beta-multiplier reference that feeds four 5 uA wide-swing cascode
sinks. The core runs at 2.5 uA a branch with K = 4. M5 copies twice the core current (5 uA) into the
reference input iref of a 1:1:1:1:1 wide-swing sink mirror, and M6 copies a quarter of that (1.25 uA)
into the mirror's bias input ib, which feeds the diode-connected MWS. None of it is drawn yet. Every
row, goal and fault of signoff/bias.toml stands in signoff/pending until it is.

This page holds the rules that the block must keep when it is built, beyond the rows of the locked
specification. Each one comes from the second review of the plan and is also a row of docs/review.md.

## Ports and labelled nets

| name | kind | function |
|---|---|---|
| VDD | port | supply, 1.62 to 1.98 V |
| VSS | port | ground, substrate and p-tap rings |
| out1 to out4 | port | 5 uA sinks, compliance 0.4 to 1.4 V |
| nbias, pbias | labelled net | core gate nets, probed by the benches under a layout fault |
| vcas | labelled net | cascode gate of the sink mirror (drain of MWS) |
| iref | labelled net | drain of M5, the reference input of the sink mirror |

## Typical current

No row of the specification holds the sink current at the typical corner. Line regulation, mismatch,
the ratio band, compliance and start-up are all relative, and supply current has only a maximum. A
block whose M5 had M4's unit count instead of twice it would run every sink at 2.5 uA and still pass
them, and corner_spread is a stretch row. So signoff/bias.toml carries our own row sink_current_tt:
each sink of the extracted block at tt, VDD 1.8 V and its output held at 0.9 V must lie within 10 % of
5 uA (4.5 to 5.5 uA, figure current.iout_ua). It is pending until the current bench exists.

## Reference current in the mismatch bench

Row 2 judges each sink against the reference current, which flows only inside the block. Dividing by
the mean of the four sinks would leave out the reference device's own mismatch. With independent
errors of sigma s on the four sinks and the reference, sink 1 over the mean of the sinks has a sigma of
sqrt(3/4) s = 0.866 s, while sink 1 over the reference has sqrt(2) s = 1.414 s. A true 2.2 % would then
read about 1.35 % and pass the 1.5 % limit.

The mismatch bench must therefore take the reference as the sum of the drain currents of M5's fingers.
It finds those fingers in each extracted netlist by their drain on the labelled net iref, never by
device name (extracted devices are renumbered when the layout changes), and fails the run when their
total width differs from M5's.

## Bias current of the wide-swing mirror

Every wide-swing mirror is sized for ib = iref/4, and MWS is sized so that the rail devices sit near
1.2 times their saturation voltage with that current. The subcircuit header of every wide-swing cell
and the README state the design iref and ib, and the mirror bench (row mirror_ratio) feeds the same
ratio.

The ratio matters because MWS sets the cascode gate. A single nfet_01v8 sized for 0.22 V of overdrive
at 1.25 uA (W = 0.5 um, L = 2 um) shows how far it moves when fed the full reference instead
(`make review-mws`, tests/cases/review/mws_overdrive.sp, tt, 27 C).

| ib | VGS (V) | VTH (V) | overdrive (V) |
|---|---|---|---|
| 1.25 uA (iref/4) | 0.7678 | 0.5477 | 0.2201 |
| 5 uA (iref) | 0.9926 | 0.5479 | 0.4447 |

The overdrive grows by 2.02, as the square law predicts, so the outputs would need about 0.44 V
instead of 0.22 V. In the opposite case, MWS sized for iref and fed iref/4, the rail devices would fall
to about 0.1 times their saturation voltage, deep in triode. The latter was read from the square law
and not simulated.
