#!/usr/bin/env bash
# Decoder bench in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/decoder}"
mkdir -p "$work"

# check the tools
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "decoder: $tool is missing" >&2; exit 1; }
done

# compile the RTL with its testbench
echo "decoder: compiling rtl/lagrim_dec.sv" >&2
iverilog -g2012 -Wall -o "$work/decoder_tb.vvp" rtl/lagrim_dec.sv benches/decoder_tb.sv

# run every code, every step and the reset test
status=0
vvp -n "$work/decoder_tb.vvp" > "$work/decoder_tb.log" 2>&1 || status=$?
sed 's/^/  /' "$work/decoder_tb.log" >&2
if [ "$status" -ne 0 ]; then
  echo "decoder: the simulation stopped with status $status" >&2
  exit 1
fi

# print the figures only from a finished run
summary=$(grep -E '^decoder_tb figures: failures [0-9]+ unknown_outputs [0-9]+$' "$work/decoder_tb.log" || true)
if [ "$(printf '%s\n' "$summary" | grep -c .)" -ne 1 ]; then
  echo "decoder: the testbench gave no summary line" >&2
  exit 1
fi
read -r _ _ _ failures _ unknown_outputs <<< "$summary"
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
