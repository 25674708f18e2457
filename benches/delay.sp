* Mostrim sense delay: SAE at 50% to Q or QB at 50%, +30 mV and -30 mV, the worse
* ---------------------------------------------------------------------------
* delay.sp  sense delay at 30 mV, reads of both signs
* ---------------------------------------------------------------------------

.include cells/mostrim_column.spice

* the column first, as in every bench: rows 2..15 low, SEL0_B low (pair 0), SEL1_B high, WE0 = WE1 = D = 0, code 0
Xcol wl_a0 wl_a1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pch_b_a 0 vdd 0 0 0 sae_a
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ sa_q sa_qb vdd 0 mostrim_column

Vdd vdd 0 {vdd}

* kit buffers from the bench's sources to PCH_B and SAE, as the logic drives them in use
Vpch pch_s 0 pwl(0 0 2n 0 2.05n {vdd} 10n {vdd} 10.05n 0 12n 0 12.05n {vdd})
Xbpch pch_s 0 0 vdd vdd pch_b_a sky130_fd_sc_hd__buf_4
Vsae sae_s 0 pwl(0 0 6n 0 6.05n {vdd} 9n {vdd} 9.05n 0 16n 0 16.05n {vdd} 19n {vdd} 19.05n 0)
Xbsae sae_s 0 0 vdd vdd sae_a sky130_fd_sc_hd__buf_4

* the array's word-line cut-off and two row drivers, rows deselected (select bar high)
Xwlcut sae_a 0 0 vdd vdd sae_wl sky130_fd_sc_hd__buf_1
Xrow0 vdd sae_wl 0 0 vdd vdd wl_a0 sky130_fd_sc_hd__nor2_4
Crow0 wl_a0 0 100f
Xrow1 vdd sae_wl 0 0 vdd vdd wl_a1 sky130_fd_sc_hd__nor2_4
Crow1 wl_a1 0 100f

* the split: 2 kOhm from a source on each line; a 0.1 ns step, settled long before SAE
Vbl vbl 0 pwl(0 {vdd} 12.5n {vdd} 12.6n {vdd-0.03})
Rbl vbl xcol.bl0 2k
Vblb vblb 0 pwl(0 {vdd} 2.5n {vdd} 2.6n {vdd-0.03} 9.2n {vdd-0.03} 9.3n {vdd})
Rblb vblb xcol.blb0 2k

Cq sa_q 0 2f
Cqb sa_qb 0 2f

* latches start from known states: bit cells (column c, row r holds (r + c) mod 2) and the
* output latch
.ic v(xcol.xc0r0.q)=0 v(xcol.xc0r0.qb)={vdd} v(xcol.xc0r1.q)={vdd} v(xcol.xc0r1.qb)=0
+ v(xcol.xc0r2.q)=0 v(xcol.xc0r2.qb)={vdd} v(xcol.xc0r3.q)={vdd} v(xcol.xc0r3.qb)=0
+ v(xcol.xc0r4.q)=0 v(xcol.xc0r4.qb)={vdd} v(xcol.xc0r5.q)={vdd} v(xcol.xc0r5.qb)=0
+ v(xcol.xc0r6.q)=0 v(xcol.xc0r6.qb)={vdd} v(xcol.xc0r7.q)={vdd} v(xcol.xc0r7.qb)=0
+ v(xcol.xc0r8.q)=0 v(xcol.xc0r8.qb)={vdd} v(xcol.xc0r9.q)={vdd} v(xcol.xc0r9.qb)=0
+ v(xcol.xc0r10.q)=0 v(xcol.xc0r10.qb)={vdd} v(xcol.xc0r11.q)={vdd} v(xcol.xc0r11.qb)=0
+ v(xcol.xc0r12.q)=0 v(xcol.xc0r12.qb)={vdd} v(xcol.xc0r13.q)={vdd} v(xcol.xc0r13.qb)=0
+ v(xcol.xc0r14.q)=0 v(xcol.xc0r14.qb)={vdd} v(xcol.xc0r15.q)={vdd} v(xcol.xc0r15.qb)=0
+ v(xcol.xc1r0.q)={vdd} v(xcol.xc1r0.qb)=0 v(xcol.xc1r1.q)=0 v(xcol.xc1r1.qb)={vdd}
+ v(xcol.xc1r2.q)={vdd} v(xcol.xc1r2.qb)=0 v(xcol.xc1r3.q)=0 v(xcol.xc1r3.qb)={vdd}
+ v(xcol.xc1r4.q)={vdd} v(xcol.xc1r4.qb)=0 v(xcol.xc1r5.q)=0 v(xcol.xc1r5.qb)={vdd}
+ v(xcol.xc1r6.q)={vdd} v(xcol.xc1r6.qb)=0 v(xcol.xc1r7.q)=0 v(xcol.xc1r7.qb)={vdd}
+ v(xcol.xc1r8.q)={vdd} v(xcol.xc1r8.qb)=0 v(xcol.xc1r9.q)=0 v(xcol.xc1r9.qb)={vdd}
+ v(xcol.xc1r10.q)={vdd} v(xcol.xc1r10.qb)=0 v(xcol.xc1r11.q)=0 v(xcol.xc1r11.qb)={vdd}
+ v(xcol.xc1r12.q)={vdd} v(xcol.xc1r12.qb)=0 v(xcol.xc1r13.q)=0 v(xcol.xc1r13.qb)={vdd}
+ v(xcol.xc1r14.q)={vdd} v(xcol.xc1r14.qb)=0 v(xcol.xc1r15.q)=0 v(xcol.xc1r15.qb)={vdd}
+ v(sa_q)=0 v(sa_qb)={vdd}

.control
set num_threads=1
save v(vdd) v(sae_a) v(xcol.xsense.q) v(xcol.xsense.qb) v(xcol.xsense.s) v(xcol.xsense.sb)
tran 10p 19.5n
let vh = 0.5 * v(vdd)[0]
let v10 = 0.1 * v(vdd)[0]
let ssb = v(xcol.xsense.s) - v(xcol.xsense.sb)
* read 1 (+30 mV): QB rises
meas tran tsae_p when v(sae_a)=$&vh rise=1 td=5n
meas tran tout_p when v(xcol.xsense.qb)=$&vh rise=1 td=5n
meas tran ssb_p find ssb when v(sae_a)=$&v10 rise=1 td=5n
* read 2 (-30 mV): Q rises
meas tran tsae_n when v(sae_a)=$&vh rise=1 td=15n
meas tran tout_n when v(xcol.xsense.q)=$&vh rise=1 td=15n
meas tran ssb_n find ssb when v(sae_a)=$&v10 rise=1 td=15n
let delay_pos_ns = 1e9 * (tout_p - tsae_p)
let delay_neg_ns = 1e9 * (tout_n - tsae_n)
let ssb_pos_mv = 1e3 * ssb_p
let ssb_neg_mv = -1e3 * ssb_n
if delay_pos_ns > delay_neg_ns
  let sense_delay_ns = delay_pos_ns
else
  let sense_delay_ns = delay_neg_ns
end
print delay_pos_ns
print delay_neg_ns
print sense_delay_ns
print ssb_pos_mv
print ssb_neg_mv
.endc

.end
