* pair_match: drain currents of A and B in pair_n at equal terminal voltages

* both gates at 0.4 VDD and both drains at 0.5 VDD, source and bulk at ground
VDD vdd 0 {vdd}
EG g 0 vdd 0 0.4
ED d 0 vdd 0 0.5
VDA d da 0
VDB d db 0
XDUT da db g g 0 0 pair_n

.control
op
let ia = i(vda)
let ib = i(vdb)
let ia_ua = 1e6 * ia
let ib_ua = 1e6 * ib
let mismatch = 200 * abs(ia - ib) / abs(ia + ib)
echo "ia_ua = $&ia_ua"
echo "ib_ua = $&ib_ua"
echo "mismatch_pct = $&mismatch"
.endc
.end
