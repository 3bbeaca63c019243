#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export TMPDIR=/tmp
export PROJECT_ROOT=$root
export NUM_CORES=2

# stock flow from scratch, everything under the work folder
rm -rf "$work"/{logs,objects,reports,results} "$work"/report_*.log
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=seq \
  > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  python3 "$root/flow/figures.py" "$work" || true
  exit 1
fi
echo "flow_wall_s = $(( $(date +%s) - start ))"

# one timing session a corner
export SEQ_RESULTS=$work/results/sky130hd/coupledpulser_seq/seq
export SEQ_SDC=$root/flow/coupledpulser_seq.sdc
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
  SEQ_LIB=$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib openroad -no_init -no_splash -exit -threads 2 \
    "$root/flow/report.tcl" > "$work/report_${corner%%:*}.log" 2>&1 || {
    tail -n 20 "$work/report_${corner%%:*}.log" >&2
    echo "timing session at ${corner%%:*} failed" >&2
    python3 "$root/flow/figures.py" "$work" || true
    exit 1
  }
done

python3 "$root/flow/figures.py" "$work"
