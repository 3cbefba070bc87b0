#!/bin/sh
# Run a sequencer bench in Icarus

set -eu

bench=${1:?usage: sh model/run_seq.sh seq_bench|seq_reset}
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/seq/$bench}

case $bench in
    seq_bench) sources="rtl/gaivo_seq.sv model/gaivo_model.sv model/seq_bench.sv" ;;
    seq_reset) sources="rtl/gaivo_seq.sv model/seq_reset.sv" ;;
    *) echo "run_seq.sh: unknown bench $bench" >&2; exit 2 ;;
esac

# Build in the run folder
# Parallel runs each get their own SIGNOFF_DIR, so their builds never meet.
mkdir -p "$out"
cd "$root"
echo "run_seq.sh: building $bench in $out"
iverilog -g2012 -Wall -s "$bench" -o "$out/$bench.vvp" $sources

echo "run_seq.sh: running $bench"
vvp -n "$out/$bench.vvp" </dev/null
