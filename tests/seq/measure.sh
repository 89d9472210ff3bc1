#!/bin/sh
# Checks benches/retime_measure.inc against tests/cases/retime_measure_waves.sp,
# whose edges give known figures; exits non-zero on any miss.
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/tests/seq/measure"
mkdir -p "$out"
misses=0

run_case() {
  name=$1
  params=$2
  {
    echo "* measure check $name"
    echo ".include $root/tests/cases/retime_measure_waves.sp"
    [ -n "$params" ] && echo ".param $params"
    echo ".include $root/benches/retime_measure.inc"
    echo ".end"
  } > "$out/$name.sp"
  (cd "$out" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# figure NAME in CASE: every value within TOL of EXPECTED, COUNT values
expect() {
  case_name=$1 figure=$2 expected=$3 tolerance=$4 count=$5
  result=$(awk -v f="$figure" -v e="$expected" -v t="$tolerance" -v n="$count" '
    $1 == f && $2 == "=" { seen++; d = $3 - e; if (d < 0) d = -d; if (d > t) bad++ }
    END { if (seen != n || bad > 0) print "miss: " seen " values, " bad + 0 " off"; else print "ok" }
  ' "$out/$case_name.log")
  echo "$case_name $figure $expected: $result"
  [ "$result" = ok ] || misses=$((misses + 1))
}

expect_failure() {
  case_name=$1
  if grep -q "failed" "$out/$case_name.log" && [ "$(grep -c '^gap_ps = ' "$out/$case_name.log")" -lt 28 ]; then
    echo "$case_name: measure failed as it must"
  else
    echo "$case_name: miss, a broken input gave figures"
    misses=$((misses + 1))
  fi
}

run_case nominal ""
for gap in 110 70 85 155 75 45 240; do
  awk -v g="$gap" '$1 == "gap_ps" && ($3 - g) ^ 2 < 0.25 { n++ } END { exit n == 4 ? 0 : 1 }' "$out/nominal.log" \
    && echo "nominal gap_ps $gap: ok" || { echo "nominal gap_ps $gap: miss"; misses=$((misses + 1)); }
done
[ "$(grep -c '^gap_ps = ' "$out/nominal.log")" -eq 28 ] \
  && echo "nominal gap_ps count 28: ok" || { echo "nominal gap_ps count 28: miss"; misses=$((misses + 1)); }
expect nominal skew_ps 0 0.1 1
expect nominal adc_lead_ps 180 0.5 4
expect nominal adc_clk_mhz 300 0.1 1
expect nominal power_mw 0.4 0.001 1

run_case late_then_early "shift1=2p shift3=-3p"
expect late_then_early skew_ps 5 0.1 1
run_case early_then_late "shift1=-3p shift3=2p"
expect early_then_late skew_ps 5 0.1 1
run_case reference_late "shift0=4p"
expect reference_late skew_ps 4 0.1 1

run_case missing_read "rd2_high=0"
expect_failure missing_read
run_case stuck_read "rd2_high=0.25"
expect_failure stuck_read

echo "measure misses = $misses"
[ "$misses" -eq 0 ]
