#!/usr/bin/env bash
# ==========================================================================
# leaves.sh  Study copies of the leaves with sizes as parameters
# ==========================================================================
# usage: leaves.sh RUN_DIR   (from the project root, after make netlists)

set -euo pipefail
run=${1:?run folder}
mkdir -p "$run"

# bit cell: access length, pull-up length
sed -E \
  -e '/^XMPGQB? /s/L=[0-9.]+ W=[0-9.]+/L={lpg} W={wpg}/' \
  -e '/^XMPUQB? /s/L=[0-9.]+ W=[0-9.]+/L={lpu} W=0.42/' \
  -e '/^XMPDQB? /s/L=[0-9.]+ W=[0-9.]+/L=0.15 W={wpd}/' \
  build/cells/mostrim_bitcell.spice > "$run/leaves.spice"

# precharge, equalize and mux
sed -E \
  -e '/^XMPCBLB?[01] /s/W=[0-9.]+ nf=1/W={wpch} nf=1/' \
  -e '/^XMPEQ[01] /s/W=[0-9.]+ nf=1/W={weq} nf=1/' \
  -e '/^XMPCDLB? /s/W=[0-9.]+ nf=1/W={wpcd} nf=1/' \
  -e '/^XMPEQD /s/W=[0-9.]+ nf=1/W={weqd} nf=1/' \
  -e '/^XMPSBLB?[01] /s/W=[0-9.]+ nf=[0-9]+/W={wmux} nf={nmux}/' \
  build/cells/mostrim_pchmux.spice >> "$run/leaves.spice"

# sense amplifier: pass width, and meters on S and SB for their restore charge
sed -E \
  -e 's/^XMPIN1 S SAE DL (.*) W=[0-9.]+ nf=[0-9]+/XMPIN1 SM SAE DL \1 W={wpass} nf={npass}/' \
  -e 's/^XMPIN2 SB SAE DLB (.*) W=[0-9.]+ nf=[0-9]+/XMPIN2 SBM SAE DLB \1 W={wpass} nf={npass}/' \
  -e 's/^\.ends/Vms  SM  S  0\nVmsb SBM SB 0\n.ends/' \
  build/cells/mostrim_sa.spice >> "$run/leaves.spice"

cat build/cells/mostrim_wdrv.spice build/cells/mostrim_trim.spice >> "$run/leaves.spice"

# column with the wire loads as parameters; the kit's dlygate4sd3_1 fails BSIM4's
# parameter check at ss and -40 C, so a buf_1 stands in for it (output latch clear only)
sed -E \
  -e 's/sky130_fd_sc_hd__dlygate4sd3_1$/sky130_fd_sc_hd__buf_1/' \
  -e 's/^(CwBLB?[01] [A-Z0-9]+ VSS) .*/\1 {cwbl}/' \
  -e 's/^(CwDLB? [A-Z]+ VSS) .*/\1 {cwdl}/' \
  -e 's/^(CwSB? [A-Z]+ VSS) .*/\1 {cws}/' \
  cells/mostrim_column.spice > "$run/column.spice"

# kit cells: the drivers here and every kit cell of the column
kit="sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__nor2_4
$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' cells/mostrim_column.spice | sort -u)"
tclsh <<TCL
source benches/lib/kitcells.tcl
::mostrim::kitcells::write [lsort -unique {$kit}] $run/kit.spice
TCL
