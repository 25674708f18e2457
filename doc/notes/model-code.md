# The model rounds where the transistors' search did not

**Seen.** The cal bench at ss_cold on samples 1-3 (`signoff sim signoff/mostrim.toml cal
--corner ss_cold --samples 3`, extracted leaves, with the weights then bisected to 0.2 mV)
gave a model code one LSB away from the transistors' on two samples:

| sample | raw offset (mV) | code found | residual at it (mV) | model's code |
|---|---|---|---|---|
| 1 | 7.37 | -4 | 1.00 | -5 |
| 3 | -0.69 | 1 | 1.02 | 0 |

The LSB there is about 1.6 mV, so both residuals lie beyond half an LSB, where a rounding
search should not leave them. The model, given the same raw offset and the weights of the
same die, kept the code with the smaller residual (-0.7 mV on sample 1).

**Cause.** The search decides with both inputs held at the precharge level (PCH_B low
through SAE), while the raw offset and the weights are bisected with a split set on the
bitlines and the precharge off before SAE. The two conditions load the latch differently
(the precharge devices hold DL and DLB against the latch's kickback). At the trial that
parts them, the model's sum of raw offset and weights is +0.13 mV on sample 1 (code -5 with
HL) and +0.15 mV on sample 3 (code 1 with HR), while the transistors' search decided the
other side, so its flip lies at least that far from the offset decisions'. The model has
one offset for both.

In the whole run of 346b695 (weights bisected to 0.4 mV) the model's code was one LSB away
on 19 of 200 samples and 2 of 5 nominal dies, and never more. Sample 1 of ss_cold parted
again, sample 3 did not. On each of them the
transistors' residual at their own code was 0.56-1.35 mV, 0.62-1.24 times half of bit 0's
weight.

**Fix.** None in the model: the row allows one LSB, and the difference is a property of the
circuit that the model's single offset does not carry. Offsets decided from floating
bitlines, as in a read, are not built yet: the decision deck holds the split's sources
through SAE.
