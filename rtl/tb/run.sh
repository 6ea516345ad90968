#!/usr/bin/env bash
# Sequencer benches in Icarus: run.sh PARAMS_FILE OUTPUT_DIR
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: $0 PARAMS_FILE OUTPUT_DIR" >&2
  exit 2
fi

bench_dir=$(cd "$(dirname "$0")" && pwd)
rtl_dir=$(dirname "$bench_dir")
model_dir=$(dirname "$rtl_dir")/model

if [ ! -f "$1" ] || [ ! -r "$1" ]; then
  echo "run.sh: can't read the parameter file $1" >&2
  exit 1
fi
params="$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"

# The model reads the path into 1024 characters, and a longer one would be cut short.
if [ ${#params} -gt 1024 ]; then
  echo "run.sh: parameter file path longer than 1024 characters: $params" >&2
  exit 1
fi

mkdir -p "$2"
output=$(cd "$2" && pwd)

# Compile and run one bench, leaving its log in the output folder
run_bench() {
  local name=$1
  shift
  local log="$output/$name.log"

  if ! iverilog -g2012 -o "$output/$name.vvp" "$@" > "$output/$name.compile.log" 2>&1; then
    echo "run.sh: $name does not compile" >&2
    cat "$output/$name.compile.log" >&2
    return 1
  fi
  if ! (cd "$output" && vvp -n "$name.vvp" "+model_params=$params" < /dev/null > "$log" 2>&1); then
    echo "run.sh: $name stopped with an error, see $log" >&2
    tail -n 20 "$log" >&2
    return 1
  fi
  if grep -q '^FATAL' "$log"; then
    echo "run.sh: $name stopped with \$fatal, see $log" >&2
    grep '^FATAL' "$log" >&2
    return 1
  fi
}

# Exactly one figure line, a whole number
figure_line() {
  local name=$1 figure=$2
  local log="$output/$name.log"
  local lines

  lines=$(grep -c "^$figure = " "$log" || true)
  if [ "$lines" -ne 1 ] || ! grep -qx "$figure = [0-9][0-9]*" "$log"; then
    echo "run.sh: $name printed $lines lines of $figure, one expected, see $log" >&2
    return 1
  fi
  grep -x "$figure = [0-9][0-9]*" "$log"
}

# The bench file comes first so that the sequencer takes its timescale.
run_bench annexrail_seq_tb "$bench_dir/annexrail_seq_tb.sv" "$model_dir/annexrail_model.sv" "$rtl_dir/annexrail_seq.sv"
run_bench annexrail_seq_reset_tb "$bench_dir/annexrail_seq_reset_tb.sv" "$rtl_dir/annexrail_seq.sv"

sequence_figure=$(figure_line annexrail_seq_tb failures)
reset_figure=$(figure_line annexrail_seq_reset_tb unknown_outputs)

# Failed checks, for debugging
grep '^FAIL' "$output/annexrail_seq_tb.log" | head -n 20 >&2 || true
grep '^UNKNOWN' "$output/annexrail_seq_reset_tb.log" | head -n 20 >&2 || true

echo "$sequence_figure"
echo "$reset_figure"
