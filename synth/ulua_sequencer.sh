#!/usr/bin/env bash
set -euo pipefail

out_dir=build/seq
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
cell_spice="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

mkdir -p "$out_dir"
ln -sfn "$liberty" "$out_dir/sky130_fd_sc_hd__tt_025C_1v80.lib"

yosys -q -l "$out_dir/yosys.log" -s synth/ulua_sequencer.ys

python3 synth/netlist_to_spice.py "$out_dir/ulua_sequencer_syn.v" "$cell_spice" \
    > "$out_dir/ulua_sequencer.spice.partial"
mv "$out_dir/ulua_sequencer.spice.partial" "$out_dir/ulua_sequencer.spice"
