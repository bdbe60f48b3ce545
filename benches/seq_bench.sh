#!/usr/bin/env bash
set -euo pipefail

work_dir="${SIGNOFF_DIR:-build/seq_bench}"
mkdir -p "$work_dir"

iverilog -g2012 -Wall -s ulua_sequencer_tb -o "$work_dir/seq_tb.vvp" \
    tb/seq/ulua_sequencer_tb.sv rtl/ulua_sequencer.sv

# the run is bounded by cycle counts, the time-out only catches a hung simulator
timeout 300 vvp -n "$work_dir/seq_tb.vvp" > "$work_dir/seq_tb.log"

results=()
for figure in failures unknown_outputs; do
    lines=$(grep -E "^$figure = [0-9]+$" "$work_dir/seq_tb.log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        echo "seq_bench: expected exactly one '$figure = N' line from the simulator" >&2
        exit 1
    fi
    results+=("$lines")
done
printf '%s\n' "${results[@]}"
