* Mostrim sense amplifier alone: SAE at 50% to Q or QB at 50%, +30 mV and -30 mV, the worse
* ---------------------------------------------------------------------------
* sa_alone.sp  latch decision delay of the drawn sense amplifier
* ---------------------------------------------------------------------------

Xsa dl dlb sae q qb s sb tail vdd 0 mostrim_sa

Vdd vdd 0 {vdd}

* inputs: DL above DLB in the first cycle, below it in the second
Vdl  dl  0 pwl(0 {vdd}      12n {vdd}      12.1n {vdd-0.03})
Vdlb dlb 0 pwl(0 {vdd-0.03} 12n {vdd-0.03} 12.1n {vdd})

* SAE low in the first half of each 10 ns cycle
Vsae sae 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* trim load on S and SB, output load on Q and QB
Cs  s  0 10f
Csb sb 0 10f
Cq  q  0 2f
Cqb qb 0 2f

.control
set num_threads=1
save v(vdd) v(sae) v(q) v(qb) v(s) v(sb)
tran 5p 20n
let vh = 0.5 * v(vdd)[0]
* first decision: QB rises
meas tran tsae_pos when v(sae)=$&vh rise=1
meas tran tout_pos when v(qb)=$&vh rise=1 td=5n
* second decision: Q rises
meas tran tsae_neg when v(sae)=$&vh rise=2
meas tran tout_neg when v(q)=$&vh rise=1 td=15n
let delay_pos_ns = 1e9 * (tout_pos - tsae_pos)
let delay_neg_ns = 1e9 * (tout_neg - tsae_neg)
if delay_pos_ns > delay_neg_ns
  let delay_ns = delay_pos_ns
else
  let delay_ns = delay_neg_ns
end
print delay_ns
.endc

.end
