* Mostrim trim alone: S and SB capacitance at code 0
* ---------------------------------------------------------------------------
* trim_alone.sp  S and SB charge over one falling ramp
* ---------------------------------------------------------------------------

* code 0 and SAE low: the code passes and the capacitors are set
Xtrim s sb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd mostrim_trim

Vdd vdd 0 {vdd}

* one ramp for both nodes, as a decision pulls them; a 0 V source on each
* measures its charge
Vramp ramp 0 pwl(0 {vdd} 2n {vdd} 3n 0 4n 0)
Vs    ramp s  0
Vsb   ramp sb 0

.control
set num_threads=1
tran 2p 4n
meas tran charge_s  integ i(Vs)  from=1.9n to=3.1n
meas tran charge_sb integ i(Vsb) from=1.9n to=3.1n
let c_s_ff        = 1e15 * abs(charge_s) / v(vdd)[0]
let c_sb_ff       = 1e15 * abs(charge_sb) / v(vdd)[0]
let imbalance_ff  = 1e15 * abs(charge_s - charge_sb) / v(vdd)[0]
print c_s_ff
print c_sb_ff
print imbalance_ff
.endc

.end
