#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/seq_tb
rm -rf "$work"
mkdir -p "$work"

iverilog -g2012 -o "$work/seq_tb.vvp" benches/seq_tb.sv rtl/hsls_seq.sv
vvp -n "$work/seq_tb.vvp" | tee "$work/seq_tb.log"
grep -q '^failures = ' "$work/seq_tb.log" || { echo "seq_tb: the bench did not finish" >&2; exit 1; }
