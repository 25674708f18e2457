# Trim code kicked the latch at the sampling edge

**Seen.** With the capacitor trim, the column bench on the nominal die at tt gave
latch_margin_ns = 0.071 against the own row's 0.2 ns (`signoff sim signoff/mostrim.toml
column --corner tt --samples 0`, schematic). The first-cut trim had given 0.83-1.16 ns on
the same bench.

**Cause.** mostrim_cal changes the code at the rising edge where SAE falls. The code pins
drove the capacitors' channels directly, through one local inverter, so a code that changed
while SAE was still high at the latch kicked S and SB through the capacitors. A calibration
tie on the symmetric nominal die, still unresolved at the end of SAE, was pushed over by the
kick and set the output latch 0.07 ns after the sampling edge.

**Fix.** Each code pin reaches its leg through a transmission gate that is open only while
SAE is low, with a second local inverter for the channels that the first one drove from the
pin (cells/gen_trim.tcl). The trim gained an SAE input and 50 devices.

**Then.** The same bench gave 0.025 ns. On the symmetric nominal die a tie resolves at an
arbitrary time, and in that run it set the output latch at the sampling edge itself, while
SAE was still high there. With the output latch cleared as SAE rises instead
(doc/notes/output-latch.md) the whole sign-off run of 435bc0c gave 5.31-5.57 ns at the five
corners. At the crossing ss, 1.62 V, 125 C a tie on the nominal die still set the latch
0.121 ns after the edge (doc/notes/crossings.md, signoff/pending crossings): a set window
that closes before the sampling edge needs the decision taken at another edge than the one
that ends SAE, which is not built.
