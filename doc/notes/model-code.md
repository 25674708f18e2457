# The model rounds where the transistors' search did not

**Seen.** The cal bench at ss_cold on samples 1-3 (`signoff sim signoff/mostrim.toml cal
--corner ss_cold --samples 3`, extracted leaves) gave a model code one LSB away from the
transistors' on two samples:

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
(the precharge devices hold DL and DLB against the latch's kickback), so the search's flip
lies about 0.15-0.2 mV from the offset decisions' at the trial codes of both samples. The
model has one offset for both.

**Fix.** None in the model: the row allows one LSB, and the difference is a property of the
circuit that the model's single offset does not carry. Offsets decided from floating
bitlines, as in a read, are not built yet: the decision deck holds the split's sources
through SAE.
