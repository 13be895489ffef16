#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/seq_flow
config=$root/flow/hsls_seq/config.mk
rules=$PDK_ROOT/sky130A/libs.tech/openlane

rm -rf "$work"
mkdir -p "$work/timing"

# the stock flow runs in the build folder, because some of its steps write into the current folder
orfs() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=1 "$@")
}

if ! orfs finish >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "seq_flow: the flow failed, see build/seq_flow/flow.log" >&2
  exit 1
fi

# sign-off timing, one corner a session, with the corner's Liberty from the flow's configuration
for corner in slow fast; do
  case $corner in
    slow) rc=max ;;
    fast) rc=min ;;
  esac
  variable=${corner^^}_LIB_FILES
  lib=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
  if [ ! -f "$lib" ]; then
    echo "seq_flow: no single Liberty file in $variable ('$lib')" >&2
    exit 1
  fi
  if ! SEQ_CORNER=$corner SEQ_OUT=$work/timing SEQ_LIB=$lib SEQ_SDC=$root/flow/hsls_seq/constraint.sdc \
      SEQ_ODB=$work/results/sky130hd/hsls_seq/base/6_final.odb \
      SEQ_RCX=$rules/rules.openrcx.sky130A.$rc.calibre \
      openroad -no_init -no_splash -threads 1 -exit scripts/seq_timing.tcl >"$work/timing/$corner.log" 2>&1; then
    tail -n 20 "$work/timing/$corner.log" >&2
    echo "seq_flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

python3 scripts/seq_figures.py "$work/logs/sky130hd/hsls_seq/base/5_2_route.json" \
  "$work/reports/sky130hd/hsls_seq/base/5_route_drc.rpt" "$work/timing"
