#!/usr/bin/env bash
# kimo_sequencer's Icarus benches, printing failures and unknown_outputs
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

# One line "NAME = N" with N a plain count, or the check fails. A repeated, signed, empty or
# otherwise garbled summary is refused rather than read as a number.
read_count() {
  local name=$1 log=$2 lines
  if [[ ! -f $log ]]; then
    echo "sequencer: $log is missing" >&2
    return 1
  fi
  lines=$(grep -E "^[[:space:]]*$name[[:space:]]*[=:]" "$log")
  if [[ -z $lines ]]; then
    echo "sequencer: no $name line in $log" >&2
    return 1
  fi
  if [[ $(grep -c '' <<< "$lines") -ne 1 ]]; then
    echo "sequencer: more than one $name line in $log" >&2
    return 1
  fi
  if [[ ! $lines =~ ^$name\ =\ (0|[1-9][0-9]{0,8})$ ]]; then
    echo "sequencer: unreadable summary in $log: $lines" >&2
    return 1
  fi
  echo "${BASH_REMATCH[1]}"
}

if [[ $# -gt 0 ]]; then
  if [[ $1 == read && $# -eq 3 ]]; then
    read_count "$2" "$3"
    exit
  fi
  echo "usage: run.sh [read NAME LOG]" >&2
  exit 2
fi

out=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$out" || exit 1
cd "$root" || exit 1

# compile, then run each bench to its own $finish
build() {
  local top=$1
  shift
  if ! iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$out/$top.vvp" "$@" > "$out/$top.compile.log" 2>&1; then
    cat "$out/$top.compile.log" >&2
    echo "sequencer: $top does not compile" >&2
    exit 1
  fi
}

simulate() {
  local top=$1
  if ! vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1; then
    tail -n 30 "$out/$top.log" >&2
    echo "sequencer: $top did not finish" >&2
    exit 1
  fi
}

build kimo_sequencer_tb benches/sequencer/kimo_sequencer_tb.sv benches/sequencer/kimo_sequencer_ref.sv rtl/kimo_sequencer.sv
build kimo_sequencer_reset_tb benches/sequencer/kimo_sequencer_reset_tb.sv rtl/kimo_sequencer.sv
simulate kimo_sequencer_tb
simulate kimo_sequencer_reset_tb

failures=$(read_count failures "$out/kimo_sequencer_tb.log") || exit 1
unknown_outputs=$(read_count unknown_outputs "$out/kimo_sequencer_reset_tb.log") || exit 1

# a mismatch list in the log is worth a look when the count is not zero
if [[ $failures -ne 0 ]]; then
  grep -E '^(mismatch|not checked)' "$out/kimo_sequencer_tb.log" | head -n 20 >&2
fi
if [[ $unknown_outputs -ne 0 ]]; then
  grep -E '^unknown output' "$out/kimo_sequencer_reset_tb.log" | head -n 20 >&2
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
