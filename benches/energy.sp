* energy.sp
* ==========================================================================
* energy.sp  Energy of the second of two reads, tt
* ==========================================================================

.include cells/mostrim_column.spice

* column first, as in every bench: rows 2..15 low, pair 0, write driver idle, code 0
Xcol wl_a0 wl_a1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pch_b_a 0 vdd 0 0 0 sae_a
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ sa_q sa_qb vdd_col 0 mostrim_column

* supplies: column, SAE driver, PCH_B driver, and the uncounted array logic
Vcol vdd_col 0 {vdd}
Vsae vdd_sae 0 {vdd}
Vpch vdd_pch 0 {vdd}
Vdd  vdd     0 {vdd}

* launches of SAE; the control block moves them to the first 30 mV split
.param launch1=3.2n launch2=13.2n

* PCH_B and SAE through kit buffers sized for their loads; SAE falls as PCH_B falls
Vpchs pch_s 0 pwl(0 0 1n 0 1.05n {vdd} 6.5n {vdd} 6.55n 0 11n 0 11.05n {vdd} 16.5n {vdd} 16.55n 0)
Xbpch pch_s 0 0 vdd_pch vdd_pch pch_b_a sky130_fd_sc_hd__buf_1
Vsaes sae_s 0 pwl(0 0 {launch1} 0 {launch1+50p} {vdd} 6.5n {vdd} 6.55n 0
+ {launch2} 0 {launch2+50p} {vdd} 16.5n {vdd} 16.55n 0)
Xbsae sae_s 0 0 vdd_sae vdd_sae sae_a sky130_fd_sc_hd__buf_2

* row drivers: WL = NOR(row select bar, SAE through the cut-off buf_1), 100 fF of row
Vsel0  wlb_s0 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0 {launch1+2n} 0 {launch1+2.05n} {vdd})
Vsel1  wlb_s1 0 pwl(0 {vdd} 11.2n {vdd} 11.25n 0 {launch2+2n} 0 {launch2+2.05n} {vdd})
Xwlcut sae_a  0 0 vdd vdd sae_wl sky130_fd_sc_hd__buf_1
Xrow0  wlb_s0 sae_wl 0 0 vdd vdd wl_a0 sky130_fd_sc_hd__nor2_4
Crow0  wl_a0  0 100f
Xrow1  wlb_s1 sae_wl 0 0 vdd vdd wl_a1 sky130_fd_sc_hd__nor2_4
Crow1  wl_a1  0 100f

Cq  sa_q  0 2f
Cqb sa_qb 0 2f

* column c, row r holds (r + c + 1) mod 2: read 1 (row 0) reads 1, read 2 (row 1) reads 0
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
save v(vdd_col) i(vcol) i(vsae) i(vpch) v(pch_b_a) v(sae_a) v(sa_q) v(sa_qb)
+ v(xcol.bl0) v(xcol.blb0) v(xcol.xsense.s) v(xcol.xsense.sb)

* timing run: read 1 alone with SAE late, for t(30 mV) and the SAE path delay
tran 8p 3.6n
let vh = 0.5 * v(vdd_col)[0]
let split = v(xcol.bl0) - v(xcol.blb0)
meas tran t30_1 when split=0.03 rise=1 td=1n
meas tran tsae_1 when v(sae_a)=$&vh rise=1 td=1n
let l1 = t30_1 - (tsae_1 - 3.2n)
let l2 = l1 + 10n
set l1 = $&l1
set l2 = $&l2

* two runs with SAE at the split; the second corrects each launch by its error
repeat 2
  alterparam launch1 = $l1
  alterparam launch2 = $l2
  reset
  tran 8p 17.5n
  let vh = 0.5 * v(vdd_col)[0]
  let split = v(xcol.bl0) - v(xcol.blb0)
  meas tran t30_1 when split=0.03 rise=1 td=1n
  meas tran tsae_1 when v(sae_a)=$&vh rise=1 td=1n
  meas tran t30_2 when split=-0.03 fall=1 td=11n
  meas tran tsae_2 when v(sae_a)=$&vh rise=1 td=11n
  let l1 = $l1 + t30_1 - tsae_1
  let l2 = $l2 + t30_2 - tsae_2
  set l1 = $&l1
  set l2 = $&l2
end

* split and S-SB at SAE; data out (SA_QB) 1 after read 1, 0 after read 2
let ssb = v(xcol.xsense.s) - v(xcol.xsense.sb)
meas tran s_1   find split at=$&tsae_1
meas tran s_2   find split at=$&tsae_2
meas tran ssb_1 find ssb at=$&tsae_1
meas tran ssb_2 find ssb at=$&tsae_2
let tq1 = tsae_1 + 1.5n
let tq2 = tsae_2 + 1.5n
meas tran q_1 find v(sa_qb) at=$&tq1
meas tran q_2 find v(sa_q)  at=$&tq2

* window: PCH_B falls at the column's pin, end of read 1 to end of read 2
meas tran tw1 when v(pch_b_a)=$&vh fall=1 td=6n
meas tran tw2 when v(pch_b_a)=$&vh fall=1 td=16n
let pcol = -v(vdd_col) * i(vcol)
let psae = -v(vdd_col) * i(vsae)
let ppch = -v(vdd_col) * i(vpch)
meas tran ecol integ pcol from=$&tw1 to=$&tw2
meas tran esae integ psae from=$&tw1 to=$&tw2
meas tran epch integ ppch from=$&tw1 to=$&tw2

let column_energy_fj = 1e15 * ecol
let sae_energy_fj    = 1e15 * esae
let pch_energy_fj    = 1e15 * epch
let split_1_mv       = 1e3 * s_1
let split_2_mv       = -1e3 * s_2
let ssb_1_mv         = 1e3 * ssb_1
let ssb_2_mv         = -1e3 * ssb_2

* a read that resolved the wrong way leaves read_energy_fj unset, so the run fails
if q_1 > vh
  if q_2 > vh
    let read_energy_fj = column_energy_fj + sae_energy_fj + pch_energy_fj
  end
end
print column_energy_fj sae_energy_fj pch_energy_fj read_energy_fj
print split_1_mv split_2_mv ssb_1_mv ssb_2_mv
.endc

.end
