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

Figures from the schematic netlists (xschem leaf cells, hand-written levels with estimated
wire loads), from one ``signoff run signoff/ulua.toml`` of commit c8d658f (``.ci/run`` on
a clean clone) unless the row says otherwise. tt is 1.80 V and 27 C, ss_hot 1.62 V and
125 C, ss_cold 1.62 V and -40 C, ff_cold 1.98 V and -40 C. Trimmed rows give both mismatch
samples of each corner. signoff/pending lists what is not met or not built.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| match_5k, 25k, 50k (dB, mid-code trims) | +/-0.25 | -0.034, -0.020, -0.022 | | | |
| settle_acc (%) | 0.1 | 0.0061 | 0.0087 | 0.0128 | 0.0323 |
| settle_adb1, settle_adb2 (%) | 0.1 | 0.0022, 0.0080 | 0.0029, 0.0078 | 0.0009, 0.0028 | 0.0136, 0.0108 |
| pm_adb1, pm_adb2, pm_acc, pm_cm (deg) | 50 | 74.5, 91.0, 85.7, 90.2 | 72.3, 90.2, 84.7, 94.3 | 73.6, 92.1, 87.5, 92.0 | 75.4, 91.1, 85.8, 85.9 |
| OTA DC gain (dB, for the record) | | 64.6 | 63.6 | 65.1 | 64.8 |
| startup (us after the ramp) | 50 | 6.5 | 7.0 | 8.5 | 6.5 |
| startup_dc_read (V, project row, 0.25 V in) | 0.21 to 0.29 | 0.2493 | 0.2494 | 0.2493 | 0.2491 |
| shape_5k after trim (dB) | +/-0.25 | 0.010, -0.016 | -0.019, -0.018 | -0.062, -0.010 | 0.032, -0.022 |
| shape_25k and gain_err_25k after trim (dB) | +/-0.25, +/-0.2 | 0.015, -0.031 | -0.028, 0.013 | -0.024, 0.019 | 0.010, -0.042 |
| shape_50k after trim (dB) | +/-0.25 | 0.024, -0.018 | -0.022, 0.019 | -0.024, 0.018 | 0.017, -0.026 |
| image_475k (dBc) | -30 | -50.2, -50.3 | -50.3, -50.3 | -49.9, -50.0 | -50.3, -50.2 |
| thd_25k, screening value of the sign-off run (dBc) | -60 (stretch -70) | -82.5, -83.7 | -80.4, -77.0 | -82.0, -82.6 | -76.2, -77.6 |
| thd_25k, converged (dBc, ``make thd``, no mismatch) | -60 (stretch -70) | -78.2 | -78.9 | -79.2 | -89.0 |
| offset after trim (mV), ten samples at -40 and 125 C | +/-3 | | -0.89 to 0.73 (before trim -6.18 to 3.60) | | |
| ota_offset (mV sigma of 30 samples, project row) | 1.3 | 0.80 | 0.79 | 0.83 | 0.82 |
| power at 1.8 V, 27 C (mW): total, analog, sequencer | 1.8 | 1.073, 1.040, 0.033 | | | |
| seq_bench failures, unknown outputs | 0, 0 | 0, 0 | | | |

The THD of the sign-off run is a screening value. On the same deck its step control reads
THD 4.6 dB better than the converged setting, more than the 2 dB allowed to a screening
figure, so the converged figures from ``make thd`` of commit 76278ab (schematic, trimmed,
no mismatch, gain error 0.007 to 0.016 dB) stand beside it.

The whole ``.ci/run`` of commit c8d658f, with both configurations, took 452 CPU minutes
(user and system) and 75 minutes on 8 cores, against the plan's 220 CPU minutes and
60 minutes. That budget is not met; the reason and each bench's share are in
doc/design_notes.rst, and the row stands in signoff/pending.

## Drawn cells

The output accumulator's OTA, CMFB, capacitor array and transmission gate are drawn in
Magic from the kit's device generators; the delay blocks and the bias are not drawn yet.
``signoff run signoff/ulua_acc.toml`` passes DRC (KLayout and Magic) and LVS on the four,
reads their areas from the layouts, catches a via dropped from the array, and reads the
accumulator's loop on the extracted cells with their real switch and next-stage loads:
pm_acc_drawn 86.4 (tt), 87.3 (ss_hot), 96.0 (ss_cold) and 85.7 degrees (ff_cold) against
50. The whole-circuit rows above still run on the schematic cells (doc/design_notes.rst,
"Drawn cells").

| Cell | Size (um) | Area (um2) |
|---|---|---|
| ulua_acc_array | 241.7 x 163.2 | 39,443 |
| ulua_ota | 120.0 x 84.0 | 10,080 |
| ulua_cmfb | 34.70 x 25.84 | 897 |
| ulua_tg | 1.29 x 8.735 | 11.3 |

## Using it

The project needs the sign-off command `signoff`, installed on the machines where it is
built, together with ngspice 45, xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the SKY130 kit in
`$PDK_ROOT`. Python needs numpy and scipy, and matplotlib and pytest for the plots and
tests. Every make target that runs Python first installs the package with those extras
(`python3 -m pip install -e ".[plot,test]"`), so nothing has to be installed by hand.
The clone's path must contain no capital letters, because ngspice lowercases the path of
the sequencer's compiled RTL that the whole-circuit decks hand to Icarus.

The main job simulates the whole circuit on transistors at the typical corner with a
1 Vpp differential 25 kHz tone, prints its gain against the prototype, its 475 kHz image
and its THD, and writes `build/demo/tone_25k.png`. It states before it starts that it
simulates 48.7 us in one ngspice run of about a quarter of an hour on one core:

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
leave out, and `make thd` runs the trimmed 25 kHz tone of every corner, without mismatch,
with converged step control. Both run outside CI; their results are in doc/design_notes.rst.
The Makefile lists the other views (netlists, sequencer, single benches, the timed speed
run).

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells: ulua_ota, ulua_cmfb, ulua_bias, ulua_tg, ulua_acc_array |
| layout/ | Magic scripts of the drawn cells (`make layout`), and the script that renders doc/layout_*.png (`make layout-plots`) |
| spice/ | hand-written levels: ulua_adb_amp, ulua_adb, ulua_accumulator, ulua_core, ulua_interp |
| rtl/, tb/seq/, synth/ | the sequencer, its self-checking bench and its synthesis to sky130_fd_sc_hd |
| benches/ | ngspice decks and command benches, one for each bench of the specification's rows |
| ulua/ | the prototype, the schedule's charge model, measurement and the trim procedure |
| signoff/ | the sign-off configurations (ulua.toml for the whole macro, ulua_acc.toml for the drawn accumulator cells), the locked limits and the pending list |
| tests/ | unit tests, their written inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | the design review, design notes and datasheet |
