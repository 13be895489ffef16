#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/seq_reset
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

rm -rf "$work"
mkdir -p "$work/orfs"

# netlist from the synthesis step of the stock flow
if ! (cd "$work/orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/hsls_seq/config.mk" \
    WORK_HOME="$work/orfs" NUM_CORES=1 synth) >"$work/synth.log" 2>&1; then
  tail -n 20 "$work/synth.log" >&2
  echo "seq_reset: synthesis failed, see build/seq_reset/synth.log" >&2
  exit 1
fi

# the netlist's module is renamed, so that the RTL and the netlist run side by side in one simulation
sed 's/^module hsls_seq\b/module hsls_seq_gates/' \
  "$work/orfs/results/sky130hd/hsls_seq/base/1_2_yosys.v" >"$work/hsls_seq_gates.v"

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/seq_reset.vvp" benches/seq_reset.sv rtl/hsls_seq.sv \
  "$work/hsls_seq_gates.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n "$work/seq_reset.vvp" | tee "$work/seq_reset.log"
grep -q '^unknowns = ' "$work/seq_reset.log" || { echo "seq_reset: the test did not finish" >&2; exit 1; }
