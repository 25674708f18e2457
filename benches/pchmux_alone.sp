* Mostrim pchmux alone: data line kick after precharge, and equalize time
* ---------------------------------------------------------------------------
* pchmux_alone.sp  clock kick and equalize time of the pchmux
* ---------------------------------------------------------------------------

Xdut bl0 blb0 bl1 blb1 dl dlb pch_b sel0_b sel1_b vdd mostrim_pchmux

* supply and controls: column pair 0 selected
Vdd   vdd    0 {vdd}
Vsel0 sel0_b 0 0
Vsel1 sel1_b 0 {vdd}
Vpch  pch_b  0 pwl(0 0 3n 0 3.05n {vdd})

* bitline loads (wire and cells) and sense amplifier inputs
Cbl0  bl0  0 9f
Cblb0 blb0 0 9f
Cbl1  bl1  0 9f
Cblb1 blb1 0 9f
Cdl   dl   0 3f
Cdlb  dlb  0 3f

* data lines 0.2 V apart when PCH_B falls at 0
.ic v(dl)={vdd} v(dlb)={vdd-0.2}

.control
set num_threads=1
save v(vdd) v(pch_b) v(dl) v(dlb)
tran 1p 5n
let vh   = 0.5 * v(vdd)[0]
let diff = abs(v(dl) - v(dlb))
meas tran t_equal when diff=1e-3 fall=1
meas tran t_pch when v(pch_b)=$&vh rise=1
let t_kick = t_pch + 1n
meas tran kick find diff at=$&t_kick
let kick_mv     = 1e3 * kick
let equalize_ns = 1e9 * t_equal
print kick_mv
print equalize_ns
.endc

.end
