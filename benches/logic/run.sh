#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${SIGNOFF_DIR:-$PWD}
params=$root/tests/cases/model_params.txt

# the number of checks sbgr_trim_tb makes, to be changed with the testbench
expected_checks=102

stop() {
  echo "logic bench: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || stop "missing tool $tool"
done
[ -r "$params" ] || stop "no parameter file $params"
cd "$work"

# compile
iverilog -g2012 -s sbgr_trim_tb -o sbgr_trim_tb.vvp \
  "$root/benches/logic/sbgr_trim_tb.sv" "$root/rtl/sbgr_trim.sv" "$root/model/sbgr_model.sv" \
  >compile_tb.log 2>&1 || { cat compile_tb.log >&2; stop "sbgr_trim_tb does not compile"; }
iverilog -g2012 -s sbgr_trim_reset_tb -o sbgr_trim_reset_tb.vvp \
  "$root/benches/logic/sbgr_trim_reset_tb.sv" "$root/rtl/sbgr_trim.sv" \
  >compile_reset.log 2>&1 || { cat compile_reset.log >&2; stop "sbgr_trim_reset_tb does not compile"; }

# run
status=0
vvp -n sbgr_trim_tb.vvp "+sbgr_params=$params" >sbgr_trim_tb.log 2>&1 || status=$?
[ "$status" = 0 ] || { cat sbgr_trim_tb.log >&2; stop "sbgr_trim_tb exited with $status"; }
vvp -n sbgr_trim_reset_tb.vvp >sbgr_trim_reset_tb.log 2>&1 || status=$?
[ "$status" = 0 ] || { cat sbgr_trim_reset_tb.log >&2; stop "sbgr_trim_reset_tb exited with $status"; }

# a line of the form "name = integer", exactly once
figure() {
  local found
  found=$(grep -E "^$1 = [0-9]+\$" "$2" || true)
  [ "$(grep -c "^$1 = " "$2" || true)" = 1 ] && [ -n "$found" ] || stop "no single '$1 = N' line in $2"
  echo "${found#"$1 = "}"
}

# vvp also exits 0 when it runs out of events, so the bench must reach its $finish
for log in sbgr_trim_tb.log sbgr_trim_reset_tb.log; do
  grep -q '\$finish called' "$log" || { cat "$log" >&2; stop "$log ends without \$finish"; }
  ! grep -qE '^(FATAL|ERROR)' "$log" || { cat "$log" >&2; stop "$log reports an error"; }
done

checks=$(figure checks sbgr_trim_tb.log)
failures=$(figure failures sbgr_trim_tb.log)
unknowns=$(figure unknowns sbgr_trim_reset_tb.log)
[ "$checks" = "$expected_checks" ] || stop "sbgr_trim_tb ran $checks checks, not $expected_checks"

grep '^fail at ' sbgr_trim_tb.log || true
echo "failures = $failures"
echo "unknowns = $unknowns"
