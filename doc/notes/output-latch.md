# Output latch: an unresolved decision repeated the one before

**Seen.** The output latch was a NAND set-reset latch set by Q and reset by QB while SAE
was high (design review DR-16). With Q and QB both low at the sampling edge it kept its
last state, so an unresolved decision read as the decision before.

**First fix, failed.** Two independent set-clear latches (SA_Q set by Q, SA_QB by QB, both
cleared once SAE has been low for a kit dlygate4sd1_1) left both outputs high on a probe of
-20 mV (tt, first-cut sense core, train of benches/lib/decide.tcl). S and SB fall together
before they part, and a slow decision took Q and QB both over the NAND's threshold.

**Fix.** SA_Q is set only while Q is high and QB low (a kit nand3_1 of Q, the inverse of
QB and SAE), and SA_QB the other way. The common fall sets neither. Both outputs are
cleared after SAE has been low for the delay cell's time, so they hold across the sampling
edge. An unresolved decision now reads SA_Q = SA_QB = 0 whatever came before, which
mostrim_cal reads as 0 (d = sa_q & ~sa_qb) and the Tcl search reads as u, counted as 0.
