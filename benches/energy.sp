* Mostrim energy per read at tt: the second of two reads, one pch_b fall to the next
*
* The whole column (cells/mostrim_column.spice), nominal die, trim code 0, pair 0 selected
* throughout, write driver idle. Two reads of opposite data, 10 ns apart (100 MHz), timed as in
* benches/column.tcl; nothing is written, the bit cells start from .ic states: row 0 of column 0
* holds 1, row 1 holds 0 (column c, row r holds (r + c + 1) mod 2). Both columns are real
* cells, so the unselected column's bitlines discharge too while a word line is high.
*   read 1 (row 0, reads 1)   read 2 (row 1, reads 0)
*   1.0 ns   11.0 ns   pch_b high (precharge and equalize off)
*   1.2 ns   11.2 ns   row select: the word line rises through the row's kit NOR
*   LAUNCH1  LAUNCH2   SAE source rises; SAE reaches VDD/2 at the column's pin when the split
*                      first reaches 30 mV, and cuts the word line off through a kit buf_1
*   +2 ns    +2 ns     row select ends (the word line is already low)
*   +3 ns    +3 ns     SAE falls
*   6.5 ns   16.5 ns   pch_b low: the bitlines are restored
*
* Energy window: from the pch_b fall that ends read 1's evaluation (6.5 ns) to the pch_b fall
* that ends read 2's (16.5 ns), each taken where PCH_B at the column's pin crosses VDD/2. It
* holds the restore of read 1's bitlines and all of read 2 up to its own restore: one full
* cycle of a read every 10 ns.
*
* Supplies: the column's VDD has its own source (Vcol), the kit buffers driving PCH_B and SAE
* another (Vbuf); the row drivers, the word-line cut-off buffer and the static inputs hang on a
* third (Vdd), which is not counted. Vcol's current is a superset of precharge and sense
* amplifier: it also carries the bit cells' current (the read cell's pull-down draws no supply
* charge, but all 32 cells leak), the idle write driver's and the output latch's. Vbuf's charge
* holds the PCH_B and SAE gate loads of the column, the cut-off buffer's input and the two
* buffers' own stages.
*
* Prints: column_energy_fj, driver_energy_fj and read_energy_fj (their sum), and split_1_mv,
* split_2_mv: the selected bitline split as SAE crosses VDD/2 at the column's pin. The data
* out (SA_QB) must be 1 after read 1 and 0 after read 2, else read_energy_fj is not printed.
* The launch times were set from a first run at tt with SAE late: t(30 mV) = 1.804 and
* 11.810 ns, SAE source to VDD/2 at the column's pin 0.217 ns. At another corner or after a
* change of the cells the split at SAE moves off 30 mV: read split_1_mv and split_2_mv.

.include cells/mostrim_column.spice

Vcol vdd_col 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vdd vdd 0 {vdd}

.param launch1=1.587n launch2=11.593n

* PCH_B and SAE through kit buffers, as the logic drives them in use
Vpch pch_s 0 pwl(0 0 1n 0 1.05n {vdd} 6.5n {vdd} 6.55n 0 11n 0 11.05n {vdd} 16.5n {vdd} 16.55n 0)
Xbpch pch_s 0 0 vdd_buf vdd_buf pch_b_a sky130_fd_sc_hd__buf_4
Vsae sae_s 0 pwl(0 0 {launch1} 0 {launch1+50p} {vdd} {launch1+3n} {vdd} {launch1+3.05n} 0
+ {launch2} 0 {launch2+50p} {vdd} {launch2+3n} {vdd} {launch2+3.05n} 0)
Xbsae sae_s 0 0 vdd_buf vdd_buf sae_a sky130_fd_sc_hd__buf_4

* the array's row drivers: WL = NOR(row select bar, SAE through a kit buf_1). A word line also
* carries the rest of its row, 100 fF in all (as in benches/column.tcl).
Vsel0 wlb_s0 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0 {launch1+2n} 0 {launch1+2.05n} {vdd})
Vsel1 wlb_s1 0 pwl(0 {vdd} 11.2n {vdd} 11.25n 0 {launch2+2n} 0 {launch2+2.05n} {vdd})
Xwlcut sae_a 0 0 vdd vdd sae_wl sky130_fd_sc_hd__buf_1
Xrow0 wlb_s0 sae_wl 0 0 vdd vdd wl_a0 sky130_fd_sc_hd__nor2_4
Crow0 wl_a0 0 100f
Xrow1 wlb_s1 sae_wl 0 0 vdd vdd wl_a1 sky130_fd_sc_hd__nor2_4
Crow1 wl_a1 0 100f

* the column: rows 2..15 low, SEL0_B low (pair 0), SEL1_B high, WE0 = WE1 = D = 0, code 0
Xcol wl_a0 wl_a1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pch_b_a 0 vdd 0 0 0 sae_a
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ sa_q sa_qb vdd_col 0 mostrim_column
Cq sa_q 0 2f
Cqb sa_qb 0 2f

* latches start from known states: bit cells and the output latch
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
+ v(sa_q)=0 v(sa_qb)={vdd}

.control
set num_threads=1
save v(vdd) v(vdd_col) v(vdd_buf) i(vcol) i(vbuf) v(pch_b_a) v(sae_a) v(sa_q) v(sa_qb)
+ v(xcol.bl0) v(xcol.blb0)
tran 8p 17.5n
let vh = 0.5 * v(vdd)[0]
let split = v(xcol.bl0) - v(xcol.blb0)
* the window: PCH_B falls at the column's pin
meas tran tw1 when v(pch_b_a)=$&vh fall=1 td=6n
meas tran tw2 when v(pch_b_a)=$&vh fall=1 td=16n
* the selected bitline split at SAE and where it first reached 30 mV (read 1: +, read 2: -)
meas tran tsae_1 when v(sae_a)=$&vh rise=1 td=1n
meas tran t30_1 when split=0.03 rise=1 td=1n
meas tran s_1 find split when v(sae_a)=$&vh rise=1 td=1n
meas tran tsae_2 when v(sae_a)=$&vh rise=1 td=11n
meas tran t30_2 when split=-0.03 fall=1 td=11n
meas tran s_2 find split when v(sae_a)=$&vh rise=1 td=11n
* the reads' data out (SA_QB), 1 after read 1 and 0 after read 2
meas tran q_1 find v(sa_qb) at=9n
meas tran q_2 find v(sa_qb) at=17.3n
* energy: the integral of VDD times each source's delivered current over the window
let pcol = -v(vdd_col) * i(vcol)
let pbuf = -v(vdd_buf) * i(vbuf)
meas tran ecol integ pcol from=$&tw1 to=$&tw2
meas tran ebuf integ pbuf from=$&tw1 to=$&tw2
let column_energy_fj = 1e15 * ecol
let driver_energy_fj = 1e15 * ebuf
* a read that resolved the wrong way leaves read_energy_fj unset, so the run fails
if q_1 > vh
  if q_2 < vh
    let read_energy_fj = column_energy_fj + driver_energy_fj
  end
end
let split_1_mv = 1e3 * s_1
let split_2_mv = -1e3 * s_2
print column_energy_fj
print driver_energy_fj
print read_energy_fj
print split_1_mv
print split_2_mv
.endc

.end
