#!/usr/bin/env bash
# Controller testbench and reset test; prints failures and unknown_outputs
# The testbench runs twice: every case but the widest gap in Icarus, whose four-state values show an unknown
# output, and the widest gap alone (+widest_gap) in Verilator, which runs its 16.7 million idle cycles about six
# times faster. failures is the sum of both runs.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d "${TMPDIR:-/tmp}/bk_ctrl.XXXXXX")
trap 'rm -rf "$work"' EXIT

sources=(rtl/bk_ctrl.sv tests/ctrl/bk_macro_model.sv tests/ctrl/tb_bk_ctrl.sv)
iverilog -g2012 -Wall -o "$work/bench.vvp" -s tb_bk_ctrl "${sources[@]}"
iverilog -g2012 -Wall -o "$work/reset.vvp" -s tb_bk_ctrl_reset \
  rtl/bk_ctrl.sv tests/ctrl/tb_bk_ctrl_reset.sv
verilator --binary --timing -j 1 --top-module tb_bk_ctrl \
  --Mdir "$work/widest" "${sources[@]}" > "$work/verilator.log" 2>&1 \
  || { echo "run_ctrl: Verilator failed" >&2; tail -20 "$work/verilator.log" >&2; exit 1; }

vvp -n "$work/bench.vvp" > "$work/bench.log"
"$work/widest/Vtb_bk_ctrl" +widest_gap > "$work/widest.log"
vvp -n "$work/reset.vvp" > "$work/reset.log"

# exactly one figure line from each run, or the check did not run
figure() { sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2"; }
bench_failures=$(figure failures "$work/bench.log")
widest_failures=$(figure failures "$work/widest.log")
unknown=$(figure unknown_outputs "$work/reset.log")
for value in "$bench_failures" "$widest_failures" "$unknown"; do
  if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
    echo "run_ctrl: a testbench ended without its figure" >&2
    exit 1
  fi
done
# every case ran, each in its own run
for case in "voted, gap 0" "raw, gap 0" "voted, gap 7" "raw, gap 7" "early wake"; do
  grep -q -E "^(FAIL at [0-9]+: )?$case: " "$work/bench.log" \
    || { echo "run_ctrl: the case '$case' did not run" >&2; exit 1; }
done
grep -q '^widest gap: ' "$work/widest.log" || { echo "run_ctrl: the widest gap case did not run" >&2; exit 1; }
if grep -q '^widest gap: ' "$work/bench.log" || grep -q -E '^(voted|raw|early)' "$work/widest.log"; then
  echo "run_ctrl: a case ran in the wrong simulator" >&2
  exit 1
fi

grep -h -v -E '^(failures|unknown_outputs) = ' "$work/bench.log" "$work/widest.log" "$work/reset.log" || true
echo "failures = $((bench_failures + widest_failures))"
echo "unknown_outputs = $unknown"
