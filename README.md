# ulua-fourfold

ulua-fourfold is a switched-capacitor 4x interpolator macro in SKY130 for the excitation
channel of an LVDT and resolver interface. It takes a held DAC output at 500 kS/s and
delivers fully differential samples at 2 MS/s whose passband follows a twelve-tap
linear-phase FIR prototype. The input is impulse-sampled by a non-canonic
active-delayed-block polyphase structure (U, Martins and Franca, "Impulse sampled FIR
interpolation with SC active-delayed block polyphase structures", Electronics Letters,
1998), so the DAC's hold never shapes the response. Gain and offset are trimmed at
production test through two 5-bit code pins.

```
 in_p/in_n ──┬────────────────────────── taps h0 h1 h2 ─────────┐
             │                                                  │
             └─ ADB1 (z^-3) ──┬──────── taps h3 .. h8 ─────────┤
                              │                                 ├─ accumulator ── out_p/out_n
                              └─ ADB2 (z^-6) ── taps h9 h10 h11 ┘   (48-unit feedback,
                                                                      gain and offset trims)
 clk, rst_n ── sequencer ── every switch phase, dac_load, out_valid
```

The taps are h0 to h11 = -3, -3, 2, 16, 35, 49, 49, 35, 16, 2, -3, -3 units of 40 fF over
a 48-unit feedback capacitor, so every polyphase component has unit DC gain. Negative taps
take crossed differential inputs. One two-stage Miller OTA design, with a
switched-capacitor CMFB, serves both delay blocks and the accumulator.

## Ports

| Pin | Description |
|---|---|
| in_p, in_n | held DAC output, 1 Vpp differential full scale, common mode vdd/2 within 0.1 V, settled from tick 3 of S0 |
| out_p, out_n | output, common mode vcm, valid at out_valid's falling edge and reset between slots |
| out_valid | the next stage tracks while it is high and holds from its falling edge |
| dac_load | the DAC updates on its rising edge, once each input period |
| clk, rst_n | 32 MHz clock (16 ticks a 500 ns slot); asynchronous active-low reset, held low for at least 16 clock periods once vdd, iref and clk are valid |
| iref | 10 uA into the pin |
| vcm | output common-mode reference, vdd/2 |
| gain_trim[4:0] | offset binary, code 16 nominal, 0.52 % a step |
| offset_trim[4:0] | sign (bit 4, set for a negative correction) and magnitude, about 1 mV a step |
| vdd, vss | 1.62 to 1.98 V |

## Results

Figures from one ``signoff run signoff/ulua.toml`` of commit 7c0ea1d (``.ci/run`` on a
clean clone) unless the row says otherwise. Every whole-circuit bench simulates the drawn
accumulator cells (OTA, CMFB, array, transmission gate) from the project's extraction and
the rest from the schematics, with estimated wire loads where no layout draws the wire:
the delay blocks' capacitors and switches, the bias and the sequencer's drivers
(extracted layout and schematic, which signoff reports as met on the schematic). tt is
1.80 V and 27 C, ss_hot 1.62 V and 125 C, ss_cold 1.62 V and -40 C, ff_cold 1.98 V and
-40 C. Trimmed rows give both mismatch samples of each corner. signoff/pending lists what
is not met or not built.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| match_5k, 25k, 50k (dB, mid-code trims) | +/-0.25 | -0.0704, -0.0772, -0.0666 |  |  |  |
| settle_acc (%) | 0.1 | 0.0096 | 0.0109 | 0.0145 | 0.0209 |
| settle_adb1, settle_adb2 (%) | 0.1 | 0.0033, 0.0050 | 0.0026, 0.0067 | 0.0021, 0.0040 | 0.0126, 0.0045 |
| pm_adb1, pm_adb2, pm_acc, pm_cm (deg) | 50 | 73.9, 90.4, 84.7, 91.9 | 71.7, 89.6, 83.8, 95.5 | 72.7, 91.4, 86.3, 92.9 | 74.7, 90.4, 84.8, 87.8 |
| OTA DC gain (dB, for the record) |  | 64.6 | 63.6 | 65.1 | 64.8 |
| startup (us after the ramp) | 50 | 6.5 | 7.5 | 9 | 6.5 |
| startup_dc_read (V, project row, 0.25 V in) | 0.21 to 0.29 | 0.24807 | 0.24805 | 0.24829 | 0.24762 |
| startup_vcm_release (mV, project row, vcm pin less vdd/2 at release) | +/-10 | 3.73 | 2.78 | -1.03 | 5.42 |
| shape_5k after trim (dB) | +/-0.25 | 0.0159, 0.0097 | -0.0886, -0.1022 | -0.0434, -0.0442 | 0.0187, 0.0186 |
| shape_25k and gain_err_25k after trim (dB) | +/-0.25, +/-0.2 | 0.0090, 0.0074 | -0.0347, -0.0356 | -0.0252, -0.0273 | -0.0026, -0.0037 |
| shape_50k after trim (dB) | +/-0.25 | 0.0237, 0.0226 | -0.0254, -0.0277 | -0.0232, -0.0245 | 0.0086, 0.0069 |
| image_475k (dBc) | -30 | -52.21, -52.53 | -52.07, -52.36 | -51.94, -52.20 | -52.17, -52.63 |
| thd_25k, screening value of the sign-off run (dBc) | -60 (stretch -70) | -78.31, -77.65 | -79.64, -80.29 | -79.61, -79.60 | -81.83, -81.52 |
| thd_25k, converged (dBc, no mismatch; tt: ``signoff sim benches/thd.toml converged`` of the tree that became commit 8fb83ae, extracted cells; other corners: ``make thd`` of commit 76278ab, schematic cells) | -60 (stretch -70) | -78.14 | -78.9 | -79.2 | -89.0 |
| offset after trim (mV), ten samples at -40 and 125 C | +/-3 | | -1.112 to 0.788 (before trim -6.803 to 3.719) | | |
| ota_offset (mV sigma of 30 samples, project row) | 1.3 | 0.73 | 0.71 | 0.76 | 0.75 |
| power at 1.8 V, 27 C (mW): total, analog, sequencer (the sequencer in a run of its own at reltol 1e-4 on the kit's cell netlists, which leave out the cells' junction and wiring capacitance, so the sequencer's share and the total are understated; clean-clone run of commit bcb690b) | 1.8 | 1.113, 1.080, 0.032 | | | |
| noise_uvrms (model, estimate from .noise plus kT/C, every source once) | 350 | 288.5 | 321.0 | 258.5 | 268.3 |
| yield_pct (model, 500 draws; judged at ss_hot) | 95 | 99.8 | 100 | 99.8 | 99.4 |
| model_gain_diff_db (model less transistors at 25 kHz) | +/-0.1 | 0.023 | 0.026 | 0.022 | 0.034 |
| seq_bench failures, unknown outputs | 0, 0 | 0, 0 | | | |
| seq_flow: setup and hold slack at the slow and fast Liberty, 5 % derate, routed (ns) | 0 | setup 10.296 (slow), 11.675 (fast); hold 0.198 (slow), 0.127 (fast) | | | |
| seq_flow: detailed-route violations | 0 | 0 | | | |

The 25 kHz tones run on an edge clock that sets one breakpoint a period, at its rising
edge, and each 25 kHz period is one run. On that clock the screening THD of the trimmed
bench at tt (-78.31 and -77.65 dBc) lies within 0.7 dB of the converged figure of the same
deck (-78.14 dBc), where the pulse clock's screening value had read 4.6 dB better than its
converged one, and tones_tt's 25 kHz gain reads -0.0772 dB against -0.0778 dB converged.
The DC readings (trim pairs, zero-input offsets) run on the pulse clock, the 5 and 50 kHz
gains and start-up on a digital clock that only the sequencer sees, and settling on the
pulse clock at a tighter step control; design notes, "The cost of a simulated
microsecond". The vcm pin's own follower adds five devices to the bias, which changes the
order of the kit's mismatch draws, so every mismatch sample of this run is a new draw
(offsets of 2.1 to 3.9 mV at the trim pair, against -5.3 to -0.7 mV before) and the
trimmed figures of a corner move by up to a gain step (0.045 dB) against the run of
commit 7c0ea1d. Against the schematic cells (commit c8d658f) the extraction lowers the
untrimmed gain by about 0.04 dB, which the trim takes out, and lengthens settling a
little (settle_acc at ss_cold 0.0145 against 0.0128 %).

Every row of this table that names no other run comes from the clean-clone run of
commit bcb690b: exit 0, SIGNOFF PASS on both configurations (specification 32 of 32,
faults 3 of 3, the drawn cells' DRC, LVS and loop), 616 CPU minutes (612.4 user, 3.5
system) and 91 minutes on 8 cores, with two other simulations on the machine for its
first hour. The plan's target
of 200 CPU minutes for a whole ``.ci/run`` is not met: the earlier runs took 452 (commit
c8d658f, schematic cells) and 638 CPU minutes (commit 7c0ea1d, extracted cells), and the
cuts that held on their figures save about a quarter of the 25 kHz tones' CPU, while the
DC readings' return to the pulse clock costs a fifth more on theirs. The row stands in
signoff/pending with the analysis in the design notes; no run on 2 cores was made.

## Drawn cells

The output accumulator's OTA, CMFB, capacitor array and transmission gate are drawn in
Magic from the kit's device generators; the delay blocks' capacitors and switches and the
bias are not drawn yet. ``signoff run signoff/ulua_acc.toml`` passes DRC (KLayout and
Magic) and LVS on the four, reads their areas from the layouts, catches a via dropped
from the array, and reads the accumulator's loop on the extracted cells with their real
switch and next-stage loads: pm_acc_drawn 87.1 (tt), 88.2 (ss_hot), 98.0 (ss_cold) and
86.2 degrees (ff_cold) against 50 (SIGNOFF PASS, commit 7c0ea1d). Every whole-circuit
bench simulates the four drawn cells from the project's extraction: Magic's netlist with
each device's parallel fingers merged into one, as the schematic writes it, the dummy
plates removed exactly and the small wire capacitances left out (layout/pex.py, ``make
pex``; doc/design_notes.rst, "The project's extraction").

| Cell | Size (um) | Area (um2) |
|---|---|---|
| ulua_acc_array | 256.4 x 174.1 | 44,650 |
| ulua_ota | 120.0 x 84.0 | 10,080 |
| ulua_cmfb | 34.70 x 25.84 | 897 |
| ulua_tg | 1.29 x 8.735 | 11.3 |

## Using it

The project needs the sign-off command `signoff`, installed on the machines where it is
built, together with ngspice 45, xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, and the SKY130 kit in `$PDK_ROOT`. Python needs numpy and scipy, and matplotlib and pytest for the plots and
tests. Every make target that runs Python first installs the package with those extras
(`python3 -m pip install -e ".[plot,test]"`), so nothing has to be installed by hand.

The main job simulates the whole circuit on transistors at the typical corner with a
1 Vpp differential 25 kHz tone, the drawn cells from their extraction as the sign-off
simulates them, prints its gain against the prototype, its 475 kHz image and its THD, and
writes `build/demo/tone_25k.png`. It states before it starts that it simulates 48.7 us in
one ngspice run of about 12 minutes on one core:

```
make demo
```

The tests of the model, measurement and trim code and the sequencer's own bench:

```
make test
```

`make signoff` builds everything and runs `signoff run` on signoff/ulua.toml and then on
signoff/ulua_acc.toml. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands
in `signoff/pending` with its reason. `make crossings` runs each block's shortest bench at
the crossings of the supply, temperature and process ranges that the sign-off corners
leave out, and the trimmed tones of both mismatch samples at ff, 1.62 V and 125 C, where
the OTA's DC gain is lowest. `make thd` runs the trimmed 25 kHz tone of every corner, without mismatch,
with converged step control, and `make clocks` compares the trim pair and the zero-input
offset on the bench's clocks. They run outside CI; their results are in doc/design_notes.rst.
`make fast` runs the 4 MS/s stretch mode (64 MHz clock) at typical, outside CI; its
figures and standing are in doc/datasheet.rst. `make seq-flow` runs the sequencer through the kit's stock OpenROAD flow (ORFS at
`$FLOW_HOME`, sky130hd, 64 MHz, slow and fast Liberty, 5 % derate), as the seq_flow bench
does, and copies the picture of the routed block to doc/seq_flow.png. The Makefile lists
the other views (netlists, layouts, the extraction, sequencer, single benches, the timed
speed run).

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells: ulua_ota, ulua_cmfb, ulua_bias, ulua_tg, ulua_acc_array |
| layout/ | Magic scripts of the drawn cells (`make layout`), the array's placement program and its generated tables (`make array-plan`), the project's extraction (`make pex`), and the script that renders doc/layout_*.png (`make layout-plots`) |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| spice/ | hand-written levels: ulua_adb_amp, ulua_adb, ulua_accumulator, ulua_core, ulua_interp |
| rtl/, tb/seq/, synth/ | the sequencer, its self-checking bench and its synthesis to sky130_fd_sc_hd |
| benches/ | ngspice decks and command benches, one for each bench of the specification's rows |
| ulua/ | the prototype, the schedule's charge model, measurement and the trim procedure |
| signoff/ | the sign-off configurations (ulua.toml for the whole macro, ulua_acc.toml for the drawn accumulator cells), the locked limits and the pending list |
| tests/ | unit tests, their written inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | the design review, design notes and datasheet |
