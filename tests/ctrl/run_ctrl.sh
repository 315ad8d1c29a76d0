#!/usr/bin/env bash
# Controller testbench and reset test in Icarus; prints failures and unknown_outputs
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d "${TMPDIR:-/tmp}/bk_ctrl.XXXXXX")
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -Wall -o "$work/bench.vvp" -s tb_bk_ctrl \
  rtl/bk_ctrl.sv tests/ctrl/bk_macro_model.sv tests/ctrl/tb_bk_ctrl.sv
iverilog -g2012 -Wall -o "$work/reset.vvp" -s tb_bk_ctrl_reset \
  rtl/bk_ctrl.sv tests/ctrl/tb_bk_ctrl_reset.sv

vvp -n "$work/bench.vvp" | tee "$work/bench.log"
vvp -n "$work/reset.vvp" | tee "$work/reset.log"

# exactly one figure line from each, or the check did not run
failure_lines=$(grep -cE '^failures = [0-9]+$' "$work/bench.log" || true)
unknown_lines=$(grep -cE '^unknown_outputs = [0-9]+$' "$work/reset.log" || true)
if [ "$failure_lines" != 1 ] || [ "$unknown_lines" != 1 ]; then
  echo "run_ctrl: a testbench ended without its figure" >&2
  exit 1
fi
