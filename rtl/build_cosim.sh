#!/bin/sh
# Builds build/cosim/sakmix_seq_cosim.so, the sequencer for ngspice's d_cosim.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
vlnggen=${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}

rm -rf "$out"
mkdir -p "$out"
cd "$out"

# vlnggen names its library after a .v source only and writes .so for
# SystemVerilog sources, so the library is renamed
ngspice -b "$vlnggen" -- --top-module sakmix_seq_cosim -Wall \
  "$root/rtl/sakmix_seq.sv" "$root/rtl/sakmix_seq_cosim.sv" > vlnggen.log 2>&1 || true

if [ ! -f .so ]; then
  cat vlnggen.log >&2
  echo "build_cosim: no library built" >&2
  exit 1
fi
mv .so sakmix_seq_cosim.so
echo "$out/sakmix_seq_cosim.so"
