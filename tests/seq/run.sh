#!/bin/sh
# Icarus testbench of the sequencer. It exits non-zero only when the bench
# printed no figures, so that signoff judges a count of misses as such.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${SEQ_RTL:-$root/rtl/sakmix_seq.sv}
out="$root/build/tests/seq"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/sakmix_seq_tb.vvp" "$root/model/sakmix.sv" "$rtl" "$root/tests/seq/sakmix_seq_tb.sv"
vvp -n "$out/sakmix_seq_tb.vvp" | tee "$out/run.log"

grep -q '^failures = [0-9][0-9]*$' "$out/run.log"
grep -q '^reset_unknown_outputs = [0-9][0-9]*$' "$out/run.log"
