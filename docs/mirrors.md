# Current mirrors

The library draws current mirrors in three kinds: simple, cascode and wide-swing cascode. Every
device of a mirror is built from kit fingers of one size (W = 2 um by default, L as asked), four
fingers for each unit of its ratio entry, so a 1:1:1:1:1 mirror has four fingers in M1 and four in
every output. The rail devices (M1 and M2_k) share one row in common-centroid order. The cascodes
(M3 and M4_k) and, in the wide-swing kind, the bias device MWS are placed on rows of their own. Every
row ends in dummies (XDUM) with the gate on B and both diffusions on the net they abut, and the
netlist lists them like any other device.

The NMOS versions sink current into iref and the outputs, with the sources on VSS. The PMOS versions
mirror them on VDD. The design currents are 5 uA into iref and, for the wide-swing kind, 1.25 uA into
ib (iref/4), and the subcircuit header states both.

## The three kinds

In the simple mirror (mir_simple_n) M1 is diode connected and every M2_k shares its gate. It is
the smallest and needs the least headroom, but its outputs see a different drain voltage from M1, so
the output current moves with the output voltage through the channel-length modulation of the rails.

The cascode mirror stacks a diode-connected M3 on the diode M1 (their common net is g1) and puts a
cascode M4_k above every M2_k with its gate on iref. The rail drains then sit at the same voltage as
M1's, which removes most of the ratio error, but an output must stay above about Vth + 2 Vov.

The wide-swing mirror (mir_ws) keeps the cascodes and moves their gate bias to a separate
diode-connected device MWS, fed by its own current into ib.

| device | drain | gate | source | size |
|---|---|---|---|---|
| M1 | d1 | iref | VSS | 4 fingers, W = 2 um, L = 1 um |
| M2_k | d2_k | iref | VSS | 4 fingers, W = 2 um, L = 1 um |
| M3 | iref | ib | d1 | 4 fingers, W = 2 um, L = 1 um |
| M4_k | out_k | ib | d2_k | 4 fingers, W = 2 um, L = 1 um |
| MWS | ib | ib | VSS | 2 fingers, W = 0.5 um, L from the generator |

M1 is no longer diode connected. The loop through M3 sets its gate (iref) to whatever voltage makes
it carry the reference current, and the cascode gates at ib hold d1 and every d2_k at VGS(MWS) minus
the cascodes' VGS. An output then needs only the rail's drain voltage plus the overdrive of its
cascode, well below what the plain cascode needs.

## Sizing MWS

The rails must stay in saturation with some margin, yet every millivolt of drain voltage on them is
taken from the output swing. We aim for a rail drain voltage of about 1.2 to 1.5 times the rails'
saturation voltage.

In the square law, MWS with (W/L)/(n+1)^2 of the rails at the same current has n+1 times their
overdrive, which leaves the rails at n times their overdrive. Our MWS carries a quarter of the
reference current, so it needs another factor of 4, and (W/L) of MWS = (W/L) of M1 / (4 (n+1)^2). The
generator uses (W/L) of M1 / 40, which is n + 1 = sqrt(10) = 3.16. For mir_ws, M1 has W/L = 4 x 2 / 1 =
8, so MWS has W/L = 0.2, drawn as two fingers of 0.5 um by 5 um. When that length would be shorter
than the rails' L, the generator keeps L and narrows MWS instead, and it refuses a length past the
kit's limit.

The square law promises n = 2.16, more than the target, and the extra is used up in two ways. The
cascodes' sources sit above the bulk, so their threshold rises with body effect and d1 drops by the
same amount. The rails also run at 5 uA with W/L = 8 close to weak inversion, where the BSIM
saturation voltage is larger than the square-law overdrive. In the extracted mir_ws the rails land at
1.49 times their saturation voltage at tt, 1.73 at ss_cold_low and 1.30 at ff_hot_high (figures below).

The bias current matters. Fed the full reference instead of iref/4, MWS roughly doubles its overdrive
and eats the output swing, and an MWS sized for iref and fed iref/4 pushes the rails into triode
(docs/bias.md, review case 3).

## Ports

| port | mir_simple_n | mir_ws | function |
|---|---|---|---|
| iref | yes | yes | reference input, 5 uA into the cell |
| ib | | yes | cascode bias input, 1.25 uA into the cell (iref/4) |
| out1 to out4 | yes | yes | outputs, 1:1 with the reference |
| VSS | yes | yes | source rail |
| B | yes | yes | bulk, and gate of every dummy |

The subcircuit ports come in the order of the rows above, such as
`.subckt mir_ws iref ib out1 out2 out3 out4 VSS B`. The PMOS cells (mir_ws_p) have VDD in place of VSS,
and every port is a met3 track of the routing channel on the left of the rows. The inner nets d1 and d2_1 to d2_4 of mir_ws must
keep their names in the extracted netlist, because the mirror testbench probes them. A cell without
them fails the run.

## Testbenches

The testbench mirror (tests/cases/mirror.sp) holds row mirror_ratio of signoff/prims.limits.toml
(ratio_err_pct at most 1.0 % at tt, ss_cold_low and ff_hot_high, on the extracted mir_ws). It feeds iref
and ib from current sources on {vdd}, holds every output at 0.9 V through a 0 V ammeter and prints one
ratio_err_pct line per output, |Iout / Iref - 1| x 100 with the reference current read from its own
ammeter. It also prints each rail's drain voltage and rail_vds_over_vdsat, the smallest of them over
the saturation voltage. Signoff renumbers the devices of the DUT, so we read the saturation voltage from
a replica finger of the deck's own (XR, W = 2 um, L = 1 um) with its gate at v(iref) and its drain at
v(xdut.d1). Because the kit model is a subcircuit, the BSIM device is m.xr.msky130_fd_pr__nfet_01v8.

The testbench mirror_hand (tests/cases/mirror_simple.sp) runs mir_simple_n at tt and compares the
simulated error of out1 with the hand value below.

## Hand check of the ratio error

An output differs from the reference only by the drain voltage of its rail device, so to first order

    Iout / Iref - 1 = lambda (VDS(M2_k) - VDS(M1))

For the simple mirror VDS(M1) = VGS and VDS(M2_k) is the output voltage (0.9 V), so the hand error is
100 lambda (0.9 V - VGS) in percent. The testbench sweeps the drain of one replica finger (W = 2 um,
L = 1 um) with its gate at the simulated VGS, from VGS to 0.9 V, and takes lambda as the slope at the
middle of the span over the current there. Our own row mirror_hand_check in signoff/prims.toml holds
the ratio of simulated to hand error of the extracted mir_simple_n within 0.7 to 1.4 at tt, which a
factor of 2 on either side or a swapped sense (a negative ratio) cannot pass.

In the wide-swing mirror the rail drains differ only by the difference of the cascodes' VGS, a few
millivolts. The rails sit close to the edge of saturation, where their output conductance is much
higher than the lambda of the simple mirror's outputs, so the saturation lambda must not be used
there.

## Figures of the drawn cells

From `signoff sim signoff/prims.toml mirror --corner CORNER` and `signoff sim signoff/prims.toml
mirror_hand --corner tt`, run on 2026-12-25 on the extracted cells with wire resistance. The same
figures came out of the `signoff run signoff/prims.toml` of that day.

| figure | tt | ss_cold_low | ff_hot_high |
|---|---|---|---|
| Iout, out1 to out4 (uA) | 5.0032 to 5.0043 | 5.0002 to 5.0014 | 5.0080 to 5.0090 |
| ratio_err_pct, out1 to out4 (%) | 0.065 to 0.086 | 0.004 to 0.029 | 0.160 to 0.180 |
| VDS of M1, of M2_k (V) | 0.1289, 0.1304 | 0.1205, 0.1216 | 0.1370, 0.1391 |
| rail_vdsat_v (V) | 0.0862 | 0.0698 | 0.1058 |
| rail_vds_over_vdsat | 1.49 | 1.73 | 1.30 |

mirror_ratio allows 1 %, so the worst output (0.18 % at ff_hot_high) has a margin of more than five.

| figure | mir_simple_n at tt |
|---|---|
| VGS (V) | 0.6316 |
| lambda_per_v (1/V) | 0.1198 |
| sim_err_pct (%) | 3.214 |
| hand_err_pct (%) | 3.215 |
| sim_over_hand | 0.9996 |

## Checks of the testbenches

`python3 tests/mirror_bench.py` (in `make test`) runs both decks on stand-in netlists at tt, 27 C and
1.8 V, each in its own folder under build/tests/mirror_bench/. In its run of 2026-12-25 the equal
stand-in mir_ws read 0.153 % on every output. With one finger of M2_2 (or of M2_4) drawn 2.16 um wide
instead of 2 um, which adds 2 % of width, that output moved by 2.03 % and the others stayed at
0.153 %. A missing cell, a cell with the wrong ports and a mir_ws without the net d1 each made the run
fail. On mir_simple_n the stand-in gave sim_over_hand = 1.022, and with half-width outputs -16.1
(sim_err_pct -51.8 %), far outside the row's window.
