# The idle write driver loaded BL and BLB unequally

**Seen.** While reading the first column runs: in the first cut of mostrim_wdrv the data
device sat on the bitline and the write-enable device under it. In a read (WE low) the
data device whose gate is high (D on one side, DB on the other) is on, so that bitline
also carried the inner node of the stack and the on device's channel; the other side
carried one off drain. The read split then depended on the last written data.

**Cause.** Stack order: the device that is on whatever the data (the data device) was
next to the bitline.

**Fix.** The enable device sits on the bitline and the data device under it
(cells/mostrim_wdrv.sch): with WE low, each bitline sees one off drain, whatever D holds.
The netlist test (tests/test_netlist.sh) holds the new wiring.
