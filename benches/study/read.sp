* read.sp
* ==========================================================================
* read.sp  One read from rest, SAE at the first 30 mV split
* ==========================================================================

.include corner.spice
.include kit.spice
.include leaves.spice
.include column.spice
.include point.spice

* supplies
Vcol vdd_col 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vdd  vdd     0 {vdd}

* PCH_B and SAE drivers, metered at the column's pins
.param launch=2n
Vpch  pch_s   0 pwl(0 0 0.3n 0 0.35n {vdd} {launch+1.7n} {vdd} {launch+1.75n} 0)
Xbpch pch_s   0 0 vdd_buf vdd_buf pch_b_d sky130_fd_sc_hd__buf_1
Vmpch pch_b_d pch_b_a 0
Vsae  sae_s   0 pwl(0 0 {launch} 0 {launch+50p} {vdd} {launch+1.5n} {vdd} {launch+1.55n} 0)
Xbsae sae_s   0 0 vdd_buf vdd_buf sae_d sky130_fd_sc_hd__buf_2
Vmsae sae_d   sae_a 0

* row drivers: WL = NOR(select bar, SAE), 100 fF of row
Vsel0  wlb_s0 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 {launch+1.3n} 0 {launch+1.35n} {vdd})
Xwlcut sae_d  0 0 vdd vdd sae_wl sky130_fd_sc_hd__buf_1
Xrow0  wlb_s0 sae_wl 0 0 vdd vdd wl_a0 sky130_fd_sc_hd__nor2_4
Crow0  wl_a0  0 100f

* column: row 0 selected, pair 0, write driver idle, code 0
Xcol wl_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pch_b_a 0 vdd 0 0 0 sae_a
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ sa_q sa_qb vdd_col 0 mostrim_column
Cq  sa_q  0 2f
Cqb sa_qb 0 2f

* column c, row r holds (r + c + 1) mod 2: row 0 of column 0 reads 1
.ic v(xcol.xc0r0.q)={vdd} v(xcol.xc0r0.qb)=0 v(xcol.xc0r1.q)=0 v(xcol.xc0r1.qb)={vdd}
+ v(xcol.xc0r2.q)={vdd} v(xcol.xc0r2.qb)=0 v(xcol.xc0r3.q)=0 v(xcol.xc0r3.qb)={vdd}
+ v(xcol.xc0r4.q)={vdd} v(xcol.xc0r4.qb)=0 v(xcol.xc0r5.q)=0 v(xcol.xc0r5.qb)={vdd}
+ v(xcol.xc0r6.q)={vdd} v(xcol.xc0r6.qb)=0 v(xcol.xc0r7.q)=0 v(xcol.xc0r7.qb)={vdd}
+ v(xcol.xc0r8.q)={vdd} v(xcol.xc0r8.qb)=0 v(xcol.xc0r9.q)=0 v(xcol.xc0r9.qb)={vdd}
+ v(xcol.xc0r10.q)={vdd} v(xcol.xc0r10.qb)=0 v(xcol.xc0r11.q)=0 v(xcol.xc0r11.qb)={vdd}
+ v(xcol.xc0r12.q)={vdd} v(xcol.xc0r12.qb)=0 v(xcol.xc0r13.q)=0 v(xcol.xc0r13.qb)={vdd}
+ v(xcol.xc0r14.q)={vdd} v(xcol.xc0r14.qb)=0 v(xcol.xc0r15.q)=0 v(xcol.xc0r15.qb)={vdd}
+ v(xcol.xc1r0.q)=0 v(xcol.xc1r0.qb)={vdd} v(xcol.xc1r1.q)={vdd} v(xcol.xc1r1.qb)=0
+ v(xcol.xc1r2.q)=0 v(xcol.xc1r2.qb)={vdd} v(xcol.xc1r3.q)={vdd} v(xcol.xc1r3.qb)=0
+ v(xcol.xc1r4.q)=0 v(xcol.xc1r4.qb)={vdd} v(xcol.xc1r5.q)={vdd} v(xcol.xc1r5.qb)=0
+ v(xcol.xc1r6.q)=0 v(xcol.xc1r6.qb)={vdd} v(xcol.xc1r7.q)={vdd} v(xcol.xc1r7.qb)=0
+ v(xcol.xc1r8.q)=0 v(xcol.xc1r8.qb)={vdd} v(xcol.xc1r9.q)={vdd} v(xcol.xc1r9.qb)=0
+ v(xcol.xc1r10.q)=0 v(xcol.xc1r10.qb)={vdd} v(xcol.xc1r11.q)={vdd} v(xcol.xc1r11.qb)=0
+ v(xcol.xc1r12.q)=0 v(xcol.xc1r12.qb)={vdd} v(xcol.xc1r13.q)={vdd} v(xcol.xc1r13.qb)=0
+ v(xcol.xc1r14.q)=0 v(xcol.xc1r14.qb)={vdd} v(xcol.xc1r15.q)={vdd} v(xcol.xc1r15.qb)=0
+ v(sa_q)=0 v(sa_qb)=0

.control
set num_threads=1
save v(vdd_col) v(wl_a0) v(sae_a) v(pch_b_a) v(xcol.bl0) v(xcol.blb0) v(xcol.xsense.s) v(xcol.xsense.sb)
+ i(vmsae) i(vmpch)

* first run: SAE late, for t(30 mV) and the SAE path delay
tran 5p 2.5n
let vh = 0.5 * v(vdd_col)[0]
let split = v(xcol.bl0) - v(xcol.blb0)
meas tran twl  when v(wl_a0)=$&vh rise=1
meas tran t30  when split=0.03 rise=1
meas tran tsae when v(sae_a)=$&vh rise=1
let dsae = tsae - 2n
let launch_new = t30 - dsae

* second run: SAE crosses VDD/2 at the pin when the split first reaches 30 mV
let t_end = launch_new + 0.85n
let t_sae = launch_new + 0.8n
set launch = $&launch_new
set t_end  = $&t_end
set t_sae  = $&t_sae
set dsae   = $&dsae
set twl    = $&twl
set t30    = $&t30
alterparam launch = $launch
reset
tran 5p $t_end
let vh = 0.5 * v(vdd_col)[0]
let split = v(xcol.bl0) - v(xcol.blb0)
let ssb = v(xcol.xsense.s) - v(xcol.xsense.sb)
meas tran t30b   when split=0.03 rise=1
meas tran tsaeb  when v(sae_a)=$&vh rise=1
meas tran split_sae find split at=$&tsaeb
meas tran ssb_sae   find ssb at=$&tsaeb
meas tran ssb_30    find ssb at=$&t30b

* load charges: SAE and PCH_B rising edges
meas tran qsae integ i(vmsae) from=$launch to=$t_sae
meas tran qpch integ i(vmpch) from=0.2n to=1.0n

let vsup = v(vdd_col)[0]
let t30_ps       = 1e12 * ($t30 - $twl)
let sae_delay_ps = 1e12 * $dsae
let split_mv     = 1e3 * split_sae
let ssb_mv       = 1e3 * ssb_30
let ssb_sae_mv   = 1e3 * ssb_sae
let c_sae_ff     = 1e15 * qsae / vsup
let c_pch_ff     = 1e15 * qpch / vsup
print t30_ps sae_delay_ps split_mv ssb_mv ssb_sae_mv c_sae_ff c_pch_ff
.endc

.end
