#!/bin/sh
# benches/spec_signoff.tcl on own typed files in signoff's values.csv form.
cd "$(dirname "$0")/.." || exit 1
pass=0; fail=0
ok() { echo "ok   $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1: $2"; fail=$((fail + 1)); }
out=$(tclsh benches/spec_signoff.tcl tests/cases/signoff_values.csv 2>&1)
# mean 0, sigma 1: the bound is 6.109 (within 0.1 %); mean 3, sigma 2: the exact bound lies
# between the one-sided 3 + 2 x 5.998 = 14.996 and the linear 3 + 2 x 6.109 = 15.218
t=$(echo "$out" | sed -n 's/^exact_spec_mv\[tt,residual_offset\] = //p')
awk -v t="$t" 'BEGIN { exit !(t > 6.103 && t < 6.115) }' && ok zero_mean || bad zero_mean "got '$t'"
s=$(echo "$out" | sed -n 's/^exact_spec_mv\[ss_cold,residual_offset\] = //p')
awk -v s="$s" 'BEGIN { exit !(s > 14.99 && s < 15.218) }' && ok shifted_mean || bad shifted_mean "got '$s'"
l=$(echo "$out" | sed -n 's/^linear_spec_mv\[ss_cold,residual_offset\] = //p')
[ "$l" = "15.218" ] && ok linear_bound || bad linear_bound "got '$l'"
for f in truncated garbled nosigma; do
    if tclsh benches/spec_signoff.tcl tests/cases/signoff_values_$f.csv >/dev/null 2>&1; then bad $f "gave figures"; else ok $f; fi
done
if tclsh benches/spec_signoff.tcl tests/cases/no_such_file.csv >/dev/null 2>&1; then bad missing "gave figures"; else ok missing; fi
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
