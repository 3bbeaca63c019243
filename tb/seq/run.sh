#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
test=${1:?usage: run.sh bench|reset [plusargs]}
shift
work=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$work"

case $test in
  bench) sources=("$root/tb/seq/seq_model.sv" "$root/tb/seq/seq_bench.sv") ;;
  reset) sources=("$root/tb/seq/seq_reset.sv") ;;
  *) echo "unknown test $test" >&2; exit 2 ;;
esac

iverilog -g2012 -Wall -o "$work/seq_$test.vvp" "$root/rtl/coupledpulser_seq.sv" "${sources[@]}"

# vvp returns 0 after $finish, so a run counts only once its last figure is printed
vvp -n "$work/seq_$test.vvp" "$@" | tee "$work/seq_$test.log"
case $test in
  bench) last=failures ;;
  reset) last=unknown_outputs ;;
esac
if ! grep -q "^$last = [0-9]" "$work/seq_$test.log"; then
  echo "the $test run ended without its result" >&2
  exit 1
fi
