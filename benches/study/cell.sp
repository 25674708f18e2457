* cell.sp
* ==========================================================================
* cell.sp  Bit cell read current, read disturb, trip and write
* ==========================================================================

.include corner.spice
.include leaves.spice
.include point.spice

Vdd vdd 0 {vdd}

* device strengths: saturation current at VDD
Vpg  dpg 0 {vdd}
Xpg  dpg vdd 0 0 sky130_fd_pr__nfet_01v8 L={lpg} W={wpg} nf=1
Vpd  dpd 0 {vdd}
Xpd  dpd vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wpd} nf=1
Vpu  dpu 0 0
Xpu  dpu 0 vdd vdd sky130_fd_pr__pfet_01v8 L={lpu} W=0.42 nf=1

* trip of the QB-side inverter: WL low, Q forced
Vq  xt.q 0 0
Xt  blt blbt 0 vdd 0 mostrim_bitcell
Vbt blt  0 {vdd}
Vbbt blbt 0 {vdd}

* write: BL pulled to 0 by the write driver through 8 fF of wire, WL pulse
Vwl  wlw 0 pwl(0 0 0.2n 0 0.25n {vdd} 2.2n {vdd} 2.25n 0)
Vwe  we  0 pwl(0 0 0.1n 0 0.15n {vdd})
Xw   blw blbw wlw vdd 0 mostrim_bitcell
Xd   0 we 0 blw blbw nc1 nc2 vdd 0 mostrim_wdrv
Cbl  blw  0 16f
Cblb blbw 0 16f
Cn1  nc1  0 16f
Cn2  nc2  0 16f

* read current and disturb: WL high 3 ns, BL and BLB clamped at VDD
Vwd  wld 0 pwl(0 0 0.2n 0 0.25n {vdd} 3.2n {vdd} 3.25n 0)
Xs   bls blbs wld vdd 0 mostrim_bitcell
Vbs  bls  0 {vdd}
Vbbs blbs 0 {vdd}

.ic v(xw.q)={vdd} v(xw.qb)=0 v(xs.q)=0 v(xs.qb)={vdd} v(blw)={vdd} v(blbw)={vdd}
+ v(nc1)={vdd} v(nc2)={vdd}

.control
set num_threads=1
op
let i_pg_ua    = -1e6 * i(vpg)
let i_pd_ua    = -1e6 * i(vpd)
let i_pu_ua    = 1e6 * i(vpu)
let pd_pg      = i_pd_ua / i_pg_ua
let pu_pg      = i_pu_ua / i_pg_ua
let vdd_val    = v(vdd)
let vh         = 0.5 * v(vdd)
print i_pg_ua i_pd_ua i_pu_ua pd_pg pu_pg
set vh = $&vh
dc vq 0 $&vdd_val 0.002
meas dc vtrip when v(xt.qb)=v(xt.q)
let trip_mv = 1e3 * vtrip
print trip_mv
tran 5p 4n
meas tran twl  when v(wlw)=$vh rise=1
meas tran tflip when v(xw.q)=v(xw.qb) fall=1
meas tran ird    find i(vbs) at=3.1n
meas tran vbump  find v(xs.q) at=3.1n
meas tran qs_end find v(xs.q) at=3.9n
meas tran qw_end find v(xw.q) at=3.9n
let i_read_ua        = -1e6 * ird
let v_bump_mv        = 1e3 * vbump
let disturb_q_end_mv = 1e3 * qs_end
let write_q_end_mv   = 1e3 * qw_end
print i_read_ua v_bump_mv disturb_q_end_mv write_q_end_mv
let write_ps  = 1e12 * (tflip - twl)
print write_ps
.endc

.end
