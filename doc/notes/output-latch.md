# Output latch: an unresolved decision repeated the one before

**Seen.** The output latch was a NAND set-reset latch set by Q and reset by QB while SAE
was high (design review DR-16). With Q and QB both low at the sampling edge it kept its
last state, so an unresolved decision read as the decision before.

**First fix, failed.** Two independent set-clear latches (SA_Q set by Q, SA_QB by QB, both
cleared once SAE has been low for a kit dlygate4sd1_1) left both outputs high on a probe of
-20 mV (tt, first-cut sense core, train of benches/lib/decide.tcl). S and SB fall together
before they part, and a slow decision took Q and QB both over the NAND's threshold.

**Second fix.** SA_Q is set only while Q is high and QB low (a kit nand3_1 of Q, the
inverse of QB and SAE), and SA_QB the other way. The common fall sets neither.

**Second failure.** Both outputs were cleared once SAE had been low for the delay cell's
time. A review of the changed design found that SA_Q and SA_QB then fell about 0.6 ns after
SAE (0.43 ns at ff_hot), so an array that takes its data at the next rising edge would read
both low.

**Fix.** Both latches are cleared by a pulse as SAE rises (a kit dlygate4sd1_1, an inverter
and a NAND), before Q and QB can part, and a set wins over the clear. The result holds from
its decision to the next SAE, across the sampling edge, and an unresolved decision reads
SA_Q = SA_QB = 0 whatever came before. mostrim_cal reads that as 0 (d = sa_q & ~sa_qb) and
the Tcl search reads it as u, counted as 0. The column bench checks every read as SAE falls
and again 1 ns later.
