#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# test_netlist.sh  netlists, sizes and junction areas of the leaves
# ---------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
TMP=$(mktemp -d /tmp/test_netlist.XXXXXX)
trap 'rm -rf "$TMP"' EXIT
pass=0 fail=0 failed=()
ok() { pass=$((pass + 1)); echo "ok   $1"; }
bad() { fail=$((fail + 1)); failed+=("$1"); echo "FAIL $1: $2"; }

LEAVES="mostrim_bitcell mostrim_pchmux mostrim_wdrv mostrim_sa mostrim_trim"

# Ports in order, then one line a device: NAME TYPE D G S B (TYPE nfet or pfet).
expect() {
  case $1 in
  mostrim_bitcell) cat <<'EOF'
BL BLB WL VDD VSS
MPGQ nfet BL WL Q VSS
MPDQ nfet Q QB VSS VSS
MPUQ pfet Q QB VDD VDD
MPGQB nfet BLB WL QB VSS
MPDQB nfet QB Q VSS VSS
MPUQB pfet QB Q VDD VDD
EOF
  ;;
  mostrim_pchmux) cat <<'EOF'
BL0 BLB0 BL1 BLB1 DL DLB PCH_B SEL0_B SEL1_B VDD
MPCBL0 pfet BL0 PCH_B VDD VDD
MPCBLB0 pfet BLB0 PCH_B VDD VDD
MPEQ0 pfet BLB0 PCH_B BL0 VDD
MPCBL1 pfet BL1 PCH_B VDD VDD
MPCBLB1 pfet BLB1 PCH_B VDD VDD
MPEQ1 pfet BLB1 PCH_B BL1 VDD
MPCDL pfet DL PCH_B VDD VDD
MPCDLB pfet DLB PCH_B VDD VDD
MPEQD pfet DLB PCH_B DL VDD
MPSBL0 pfet DL SEL0_B BL0 VDD
MPSBLB0 pfet DLB SEL0_B BLB0 VDD
MPSBL1 pfet DL SEL1_B BL1 VDD
MPSBLB1 pfet DLB SEL1_B BLB1 VDD
EOF
  ;;
  mostrim_wdrv) cat <<'EOF'
D WE0 WE1 BL0 BLB0 BL1 BLB1 VDD VSS
MPDB pfet DB D VDD VDD
MNDB nfet DB D VSS VSS
MNBL0W nfet BL0 WE0 NBL0 VSS
MNBL0D nfet NBL0 DB VSS VSS
MNBLB0W nfet BLB0 WE0 NBLB0 VSS
MNBLB0D nfet NBLB0 D VSS VSS
MNBL1W nfet BL1 WE1 NBL1 VSS
MNBL1D nfet NBL1 DB VSS VSS
MNBLB1W nfet BLB1 WE1 NBLB1 VSS
MNBLB1D nfet NBLB1 D VSS VSS
EOF
  ;;
  mostrim_sa) cat <<'EOF'
DL DLB SAE Q QB S SB TAIL VDD VSS
MPIN1 pfet S SAE DL VDD
MPIN2 pfet SB SAE DLB VDD
MPSAE pfet SAEB SAE VDD VDD
MNSAE nfet SAEB SAE VSS VSS
MPTOP pfet TOP SAEB VDD VDD
MPTOPR pfet TOP SAE VDD VDD
MP1 pfet S SB TOP VDD
MP2 pfet SB S TOP VDD
MN1 nfet S SB TAIL VSS
MN2 nfet SB S TAIL VSS
MNTAIL nfet TAIL SAE VSS VSS
MPTAILR pfet TAIL SAE VDD VDD
MPQ pfet Q S VDD VDD
MNQ nfet Q S VSS VSS
MPQB pfet QB SB VDD VDD
MNQB nfet QB SB VSS VSS
EOF
  ;;
  mostrim_trim)
    echo "S SB TL4 TL3 TL2 TL1 TL0 TR4 TR3 TR2 TR1 TR0 HL HR SAE VSS VDD"
    echo "MPSAEB pfet SAEB SAE VDD VDD"
    echo "MNSAEB nfet SAEB SAE VSS VSS"
    for k in 4 3 2 1 0 H; do
      for s in L R; do
        c=T$s$k; [ $k = H ] && c=H$s
        own=S opp=SB; [ $s = R ] && own=SB opp=S
        echo "MN${s}G$c nfet $c SAEB H$s$c VSS"
        echo "MP${s}G$c pfet $c SAE H$s$c VDD"
        echo "MP${s}A$c pfet M$s$c H$s$c VDD VDD"
        echo "MN${s}A$c nfet M$s$c H$s$c VSS VSS"
        echo "MP${s}B$c pfet N$s$c M$s$c VDD VDD"
        echo "MN${s}B$c nfet N$s$c M$s$c VSS VSS"
        echo "MN${s}C$c nfet M$s$c $opp M$s$c VSS"
        case $k in
        4|3) echo "MN${s}F$c nfet N$s$c $own N$s$c VSS" ;;
        *)   echo "MN${s}E$c nfet N$s$c $opp N$s$c VSS" ;;
        esac
      done
    done
  ;;
  esac
}

# The netlist as a table, one device a line:
# NAME TYPE D G S B W L nf mult m ad as pd ps (the kit's parameter text, or -).
table() {
  awk '
    function val(k) {
      if (match(line, " " k "=[^ ]+")) return substr(line, RSTART + length(k) + 2, RLENGTH - length(k) - 2)
      return "-"
    }
    function has(k) { return index(line, " " k "=\047") ? 1 : "-" }
    function flush(   f, t) {
      split(line, f, " "); t = f[6]
      if (f[1] !~ /^X/ || t !~ /^sky130_fd_pr__[np]fet_01v8$/) return
      sub(/^sky130_fd_pr__/, "", t); sub(/_01v8$/, "", t)
      print substr(f[1], 2), t, f[2], f[3], f[4], f[5], val("W"), val("L"), val("nf"), val("mult"),
        val("m"), has("ad"), has("as"), has("pd"), has("ps")
    }
    /^\+/ { line = line " " substr($0, 2); next }
    { flush(); line = $0 }
    END { flush() }' "$1"
}

# W or L of one device from a table.
dim() { awk -v n="$2" -v c="$3" '$1 == n { print (c == "W") ? $7 : $8 }' "$1"; }
# awk arithmetic truth: cond "a b c" "expr"
holds() { awk -v v="$1" "BEGIN { split(v, a, \" \"); exit !($2) }"; }

for t in xschem ngspice make awk; do
  command -v $t >/dev/null || bad "tool_$t" "$t is not on PATH"
done
[ -n "${PDK_ROOT:-}" ] && [ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] ||
  bad "kit" "PDK_ROOT unset or sky130A's combined sky130.lib.spice missing"

NL=$TMP/cells
if timeout 300 make -s -k -B -f cells/Makefile.netlist NETLIST_DIR="$NL" netlists >"$TMP/make.log" 2>&1; then
  ok "make_netlists"
else
  bad "make_netlists" "make exited non-zero"; sed 's/^/    /' "$TMP/make.log"
fi

for leaf in $LEAVES; do
  f=$NL/$leaf.spice
  expect $leaf >"$TMP/$leaf.exp"
  ports=$(head -1 "$TMP/$leaf.exp")
  if [ ! -s "$f" ]; then
    for c in subckt devices sizes ngspice; do bad "${c}_$leaf" "no netlist $f"; done
    continue
  fi

  # subckt: exactly one .subckt NAME with the ports in order, closed by .ends.
  got=$(grep -c '^\.subckt ' "$f"); line=$(grep '^\.subckt ' "$f" | head -1)
  if [ "$got" = 1 ] && [ "$line" = ".subckt $leaf $ports" ] && grep -q '^\.ends' "$f"; then
    ok "subckt_$leaf"
  else
    bad "subckt_$leaf" "want '.subckt $leaf $ports', got '$line' ($got .subckt lines)"
  fi

  # devices: the same set of devices, types and wiring; the kit's parameters on each.
  table "$f" >"$TMP/$leaf.tab"
  want=$(tail -n +2 "$TMP/$leaf.exp" | sort)
  have=$(awk '{ print $1, $2, $3, $4, $5, $6 }' "$TMP/$leaf.tab" | sort)
  nx=$(grep -c '^X' "$f"); nw=$(echo "$want" | wc -l)
  params=$(awk '$9 < 1 || $9 != int($9) || $10 != 1 || $11 != 1 || $12 != 1 || $13 != 1 || $14 != 1 || $15 != 1 { print $1 }' "$TMP/$leaf.tab")
  if [ "$want" = "$have" ] && [ "$nx" = "$nw" ] && [ -z "$params" ]; then
    ok "devices_$leaf ($nw devices)"
  else
    msg="$nx X lines, $nw expected"
    [ "$want" != "$have" ] && msg="$msg; differs: $(diff <(echo "$want") <(echo "$have") | grep '^[<>]' | tr '\n' ';')"
    [ -n "$params" ] && msg="$msg; nf not a whole number, mult/m not 1, or ad/as/pd/ps missing on: $(echo $params)"
    bad "devices_$leaf" "$msg"
  fi

  # sizes: kit minimum W 0.42 and L 0.15 on every device, and the leaf's own rules.
  why=$(awk '$7 + 0 < 0.42 || $8 + 0 < 0.15 { printf "%s W=%s L=%s; ", $1, $7, $8 }' "$TMP/$leaf.tab")
  d() { dim "$TMP/$leaf.tab" "$1" "$2"; }
  case $leaf in
  mostrim_bitcell)
    for s in Q QB; do
      v="$(d MPD$s W) $(d MPD$s L) $(d MPG$s W) $(d MPG$s L) $(d MPU$s W) $(d MPU$s L)"
      holds "$v" "(a[1]/a[2]) >= 1.5 * (a[3]/a[4]) - 1e-9" || why="$why PD/PG < 1.5 on $s;"
      holds "$v" "(a[5]/a[6]) <= (a[3]/a[4]) + 1e-9" || why="$why PU stronger than PG on $s;"
    done ;;
  mostrim_pchmux)
    # the bitlines' precharge and equalizers alike, DL/DLB's alike (they also restore S/SB)
    for p in "MPCBL0 MPCBLB0 MPCBL1 MPCBLB1" "MPCDL MPCDLB" "MPEQ0 MPEQ1" "MPSBL0 MPSBLB0 MPSBL1 MPSBLB1"; do
      set -- $p; for m in "$@"; do
        [ "$(d $m W)/$(d $m L)" = "$(d $1 W)/$(d $1 L)" ] || why="$why $m differs from $1;"
      done
    done ;;
  mostrim_wdrv)
    for m in MNBL0W MNBLB0D MNBLB0W MNBL1D MNBL1W MNBLB1D MNBLB1W; do
      [ "$(d $m W)/$(d $m L)" = "$(d MNBL0D W)/$(d MNBL0D L)" ] || why="$why $m differs from MNBL0D;"
    done ;;
  mostrim_sa)
    for p in "MPIN1 MPIN2" "MP1 MP2" "MN1 MN2" "MPQ MPQB" "MNQ MNQB"; do
      set -- $p
      [ "$(d $1 W)/$(d $1 L)" = "$(d $2 W)/$(d $2 L)" ] || why="$why $1 and $2 unmatched;"
    done ;;
  mostrim_trim)
    # cells/gen_trim.tcl: L 0.15 on every capacitor; bits 4 and 3 swap equal capacitors;
    # the smaller legs are 0.42 + w on against 0.42 off; banks equal
    for k in 4 3 2 1 0 H; do
      c=TL$k; [ $k = H ] && c=HL
      r=TR$k; [ $k = H ] && r=HR
      case $k in 4|3) x=F ;; *) x=E ;; esac
      for m in MNLC$c MNL$x$c; do
        [ "$(d $m L)" = "0.15" ] || why="$why $m L is not 0.15;"
      done
      [ "$(d MNLC$c W)" = "$(d MNRC$r W)" ] || why="$why MNLC$c and MNRC$r unmatched;"
      [ "$(d MNL$x$c W)" = "$(d MNR$x$r W)" ] || why="$why MNL$x$c and MNR$x$r unmatched;"
      case $k in
      4|3) [ "$(d MNLC$c W)" = "$(d MNLF$c W)" ] || why="$why bit $k swaps unequal capacitors;" ;;
      *) [ "$(d MNLE$c W)" = "0.42" ] || why="$why MNLE$c is not the 0.42 reference;"
         holds "$(d MNLC$c W)" "a[1] > 0.42" || why="$why MNLC$c is no larger than its reference;" ;;
      esac
    done
    # binary order: each bit's net width larger than the next (a swap counts twice)
    net4=$(awk -v w="$(d MNLCTL4 W)" 'BEGIN { print 2 * w }')
    net3=$(awk -v w="$(d MNLCTL3 W)" 'BEGIN { print 2 * w }')
    net2=$(awk -v w="$(d MNLCTL2 W)" 'BEGIN { print w - 0.42 }')
    net1=$(awk -v w="$(d MNLCTL1 W)" 'BEGIN { print w - 0.42 }')
    net0=$(awk -v w="$(d MNLCTL0 W)" 'BEGIN { print w - 0.42 }')
    holds "$net4 $net3 $net2 $net1 $net0" "a[1] > a[2] && a[2] > a[3] && a[3] > a[4] && a[4] > a[5] && a[5] > 0" ||
      why="$why bit weights not in order: $net4 $net3 $net2 $net1 $net0;"
    ;;
  esac
  [ -z "$why" ] && ok "sizes_$leaf" || bad "sizes_$leaf" "$why"

  # ngspice: load with the tt models, solve an operating point, read each device back.
  run=$TMP/ng_$leaf; mkdir -p "$run"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >"$run/.spiceinit"
  {
    echo "* $leaf: loads with the sky130 tt models and solves an operating point"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
    echo ".include $f"
    echo "XDUT $ports $leaf"
    for p in $ports; do
      case $p in
      VDD) echo "V$p $p 0 1.8" ;;
      VSS) echo "V$p $p 0 0" ;;
      *) echo "R$p $p mid 1meg" ;;
      esac
    done
    echo "Vmid mid 0 0.9"
    echo ".control"
    echo "op"
    awk -v t=1 '{ n = tolower($1); m = "@m.xdut.x" n ".msky130_fd_pr__" $2 "_01v8"
      printf "print %s[w] %s[l] %s[ad] %s[as] %s[pd] %s[ps]\n", m, m, m, m, m, m }' "$TMP/$leaf.tab"
    echo "echo end_of_checks"
    echo ".endc"
    echo ".end"
  } >"$run/deck.sp"
  ( cd "$run" && timeout 300 ngspice -b deck.sp >out.txt 2>&1 ); rc=$?
  why=""
  [ $rc -ne 0 ] && why="ngspice exit $rc;"
  grep -q '^end_of_checks' "$run/out.txt" || why="$why did not reach the end of its checks;"
  grep -qiE 'error|aborted|singular|not available|no such' "$run/out.txt" &&
    why="$why $(grep -iE 'error|aborted|singular|not available|no such' "$run/out.txt" | head -3 | tr '\n' ' ');"
  why="$why$(awk '
    FNR == NR { w[tolower($1)] = $7 * 1e-6; l[tolower($1)] = $8 * 1e-6; nf[tolower($1)] = $9; next }
    /^@m\.xdut\.x/ {
      split($1, a, /[.\[\]]/); n = substr(a[3], 2); q = a[5]; v = $3 + 0; seen[n, q] = 1
      W = w[n]; F = nf[n]; od = int((F + 1) / 2); ev = int((F + 2) / 2)
      e = (q == "w") ? W : (q == "l") ? l[n] : (q == "ad") ? od * W / F * 0.29e-6 : (q == "as") ? ev * W / F * 0.29e-6 : \
          (q == "pd") ? 2 * od * (W / F + 0.29e-6) : 2 * ev * (W / F + 0.29e-6)
      if (v < e * (1 - 1e-6) || v > e * (1 + 1e-6)) printf " %s %s=%g, want %g;", n, q, v, e
    }
    END { for (n in w) for (i = 1; i <= 6; i++) { split("w l ad as pd ps", qs, " ")
      if (!((n, qs[i]) in seen)) printf " %s %s not read back;", n, qs[i] } }' "$TMP/$leaf.tab" "$run/out.txt")"
  if [ -z "$why" ]; then ok "ngspice_$leaf"; else bad "ngspice_$leaf" "$why"; sed 's/^/    /' "$run/out.txt" | tail -15; fi
done

for c in ${failed[@]+"${failed[@]}"}; do echo "failed: $c"; done
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
