#!/usr/bin/env bash
# ==========================================================================
# energy_split.sh  Energy bench with a meter on each block's supply
# ==========================================================================
# usage: energy_split.sh RUN_DIR CORNER POINT_FILE   (from the project root)

set -euo pipefail
run=${1:?run folder}
corner=${2:?corner}
point=${3:?point file of .param lines}
headers=${HEADERS:-/work/study/headers}

benches/study/leaves.sh "$run"
ln -sf "$headers/$corner.spice" "$run/corner.spice"
cp "$point" "$run/point.spice"

# column copy: each block on its own supply meter
sed -E \
  -e '/^\.subckt mostrim_sense /,/^\.ends/{
        s/^(Xsa .*) VDD VSS mostrim_sa$/\1 VDD_SA VSS mostrim_sa/
        s/^(Xtr .*) VSS VDD mostrim_trim$/\1 VSS VDD_TR mostrim_trim/
        s/^(Xpm .*) VDD mostrim_pchmux$/\1 VDD_PM mostrim_pchmux/
        s/^(Xl[a-z]* .*) VDD VDD ([A-Z_]+ sky130_fd_sc_hd__)/\1 VDD_OL VDD_OL \2/
        s/^\.ends.*/Vm_sa VDD VDD_SA 0\nVm_tr VDD VDD_TR 0\nVm_pm VDD VDD_PM 0\nVm_ol VDD VDD_OL 0\n&/
      }' \
  -e '/^\.subckt mostrim_column /,/^\.ends/{
        s/^(Xc[01]r[0-9]+ .*) VDD VSS mostrim_bitcell$/\1 VDD_BC VSS mostrim_bitcell/
        s/^(Xwd .*) VDD VSS mostrim_wdrv$/\1 VDD_WD VSS mostrim_wdrv/
        s/^\.ends.*/Vm_bc VDD VDD_BC 0\nVm_wd VDD VDD_WD 0\n&/
      }' \
  "$run/column.spice" > "$run/column_metered.spice"

# the energy bench on that copy, with the blocks' energies printed
sed -E \
  -e 's|^\.include cells/mostrim_column\.spice$|.include corner.spice\n.include kit.spice\n.include leaves.spice\n.include point.spice\n.include column_metered.spice|' \
  -e 's|^(save .*)$|\1 i(v.xcol.xsense.vm_sa) i(v.xcol.xsense.vm_tr) i(v.xcol.xsense.vm_pm) i(v.xcol.xsense.vm_ol) i(v.xcol.vm_bc) i(v.xcol.vm_wd) i(v.xcol.xsense.xsa.vms) i(v.xcol.xsense.xsa.vmsb)|' \
  -e '/^let column_energy_fj/i\
foreach blk xsense.vm_sa xsense.vm_tr xsense.vm_pm xsense.vm_ol vm_bc vm_wd\
  let pblk = v(vdd_col) * i(v.xcol.$blk)\
  meas tran eblk integ pblk from=$\&tw1 to=$\&tw2\
  let e_fj = 1e15 * eblk\
  echo energy_$blk = $\&e_fj\
end\
let ps_in  = v(vdd_col) * i(v.xcol.xsense.xsa.vms)\
let psb_in = v(vdd_col) * i(v.xcol.xsense.xsa.vmsb)\
meas tran es_in  integ ps_in  from=$\&tw1 to=$\&tw2\
meas tran esb_in integ psb_in from=$\&tw1 to=$\&tw2\
let s_in_fj  = 1e15 * es_in\
let sb_in_fj = 1e15 * esb_in\
print s_in_fj sb_in_fj' \
  benches/energy.sp > "$run/energy_split.sp"

cd "$run" && echo "set num_threads=1" > .spiceinit && ngspice -b energy_split.sp > energy_split.log 2>&1
grep -E '^[a-z_0-9.]+ += ' "$run/energy_split.log"
