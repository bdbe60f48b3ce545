* The deck sets the path of the compiled RTL relative to its run folder, for example
* .param seq_vvp="../../build/seq/ulua_sequencer.vvp"
* ngspice lowers the case of the whole deck, strings included, so an absolute path
* breaks in a clone whose path has capitals.
* A file that cannot be opened can leave ngspice waiting with no output, so a bench
* using this include needs a time-out.

* clk_d and rst_n_d are digital nodes, driven by bench_logic_input or by a digital clock
.subckt ulua_seq_cosim clk_d rst_n_d dac_load out_valid acc_rst acc_xfer ota_rst cm1 cm2
+ in_smp in_top adb1_smp_a adb1_top_a adb1_smp_b adb1_top_b adb1_flip_a adb1_flip_b
+ adb2_smp_a adb2_top_a adb2_smp_b adb2_top_b adb2_flip_a adb2_flip_b
+ adb1_sum_a adb1_sum_b adb2_sum_a adb2_sum_b smp_s_3 smp_s_2
+ smp_s_1 smp_s_0 top_s_3 top_s_2 top_s_1 top_s_0 dump_s_3 dump_s_2 dump_s_1 dump_s_0
+ vdd vss

* rtl in Icarus
aseq [clk_d rst_n_d] [ dac_load_d out_valid_d acc_rst_d acc_xfer_d ota_rst_d cm1_d cm2_d
+ in_smp_d in_top_d adb1_smp_a_d adb1_top_a_d adb1_smp_b_d adb1_top_b_d adb1_flip_a_d
+ adb1_flip_b_d adb2_smp_a_d adb2_top_a_d adb2_smp_b_d adb2_top_b_d adb2_flip_a_d
+ adb2_flip_b_d adb1_sum_a_d adb1_sum_b_d adb2_sum_a_d adb2_sum_b_d
+ smp_s_3_d smp_s_2_d smp_s_1_d smp_s_0_d top_s_3_d top_s_2_d top_s_1_d
+ top_s_0_d dump_s_3_d dump_s_2_d dump_s_1_d dump_s_0_d ]
+ seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=[{seq_vvp}] delay=1n

* unit-level outputs with 1 ns edges
aout [ dac_load_d out_valid_d acc_rst_d acc_xfer_d ota_rst_d cm1_d cm2_d in_smp_d
+ in_top_d adb1_smp_a_d adb1_top_a_d adb1_smp_b_d adb1_top_b_d adb1_flip_a_d
+ adb1_flip_b_d adb2_smp_a_d adb2_top_a_d adb2_smp_b_d adb2_top_b_d adb2_flip_a_d
+ adb2_flip_b_d adb1_sum_a_d adb1_sum_b_d adb2_sum_a_d adb2_sum_b_d
+ smp_s_3_d smp_s_2_d smp_s_1_d smp_s_0_d top_s_3_d top_s_2_d top_s_1_d
+ top_s_0_d dump_s_3_d dump_s_2_d dump_s_1_d dump_s_0_d ]
+ [ dac_load_unit out_valid_unit acc_rst_unit acc_xfer_unit ota_rst_unit cm1_unit
+ cm2_unit in_smp_unit in_top_unit adb1_smp_a_unit adb1_top_a_unit adb1_smp_b_unit
+ adb1_top_b_unit adb1_flip_a_unit adb1_flip_b_unit adb2_smp_a_unit adb2_top_a_unit
+ adb2_smp_b_unit adb2_top_b_unit adb2_flip_a_unit adb2_flip_b_unit
+ adb1_sum_a_unit adb1_sum_b_unit adb2_sum_a_unit adb2_sum_b_unit smp_s_3_unit
+ smp_s_2_unit smp_s_1_unit smp_s_0_unit top_s_3_unit top_s_2_unit top_s_1_unit
+ top_s_0_unit dump_s_3_unit dump_s_2_unit dump_s_1_unit dump_s_0_unit ]
+ seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* levels taken from the vdd and vss pins
bdac_load dac_load vss v = v(dac_load_unit) * v(vdd, vss)
bout_valid out_valid vss v = v(out_valid_unit) * v(vdd, vss)
bacc_rst acc_rst vss v = v(acc_rst_unit) * v(vdd, vss)
bacc_xfer acc_xfer vss v = v(acc_xfer_unit) * v(vdd, vss)
bota_rst ota_rst vss v = v(ota_rst_unit) * v(vdd, vss)
bcm1 cm1 vss v = v(cm1_unit) * v(vdd, vss)
bcm2 cm2 vss v = v(cm2_unit) * v(vdd, vss)
bin_smp in_smp vss v = v(in_smp_unit) * v(vdd, vss)
bin_top in_top vss v = v(in_top_unit) * v(vdd, vss)
badb1_smp_a adb1_smp_a vss v = v(adb1_smp_a_unit) * v(vdd, vss)
badb1_top_a adb1_top_a vss v = v(adb1_top_a_unit) * v(vdd, vss)
badb1_smp_b adb1_smp_b vss v = v(adb1_smp_b_unit) * v(vdd, vss)
badb1_top_b adb1_top_b vss v = v(adb1_top_b_unit) * v(vdd, vss)
badb1_flip_a adb1_flip_a vss v = v(adb1_flip_a_unit) * v(vdd, vss)
badb1_flip_b adb1_flip_b vss v = v(adb1_flip_b_unit) * v(vdd, vss)
badb2_smp_a adb2_smp_a vss v = v(adb2_smp_a_unit) * v(vdd, vss)
badb2_top_a adb2_top_a vss v = v(adb2_top_a_unit) * v(vdd, vss)
badb2_smp_b adb2_smp_b vss v = v(adb2_smp_b_unit) * v(vdd, vss)
badb2_top_b adb2_top_b vss v = v(adb2_top_b_unit) * v(vdd, vss)
badb2_flip_a adb2_flip_a vss v = v(adb2_flip_a_unit) * v(vdd, vss)
badb2_flip_b adb2_flip_b vss v = v(adb2_flip_b_unit) * v(vdd, vss)
badb1_sum_a adb1_sum_a vss v = v(adb1_sum_a_unit) * v(vdd, vss)
badb1_sum_b adb1_sum_b vss v = v(adb1_sum_b_unit) * v(vdd, vss)
badb2_sum_a adb2_sum_a vss v = v(adb2_sum_a_unit) * v(vdd, vss)
badb2_sum_b adb2_sum_b vss v = v(adb2_sum_b_unit) * v(vdd, vss)
bsmp_s_3 smp_s_3 vss v = v(smp_s_3_unit) * v(vdd, vss)
bsmp_s_2 smp_s_2 vss v = v(smp_s_2_unit) * v(vdd, vss)
bsmp_s_1 smp_s_1 vss v = v(smp_s_1_unit) * v(vdd, vss)
bsmp_s_0 smp_s_0 vss v = v(smp_s_0_unit) * v(vdd, vss)
btop_s_3 top_s_3 vss v = v(top_s_3_unit) * v(vdd, vss)
btop_s_2 top_s_2 vss v = v(top_s_2_unit) * v(vdd, vss)
btop_s_1 top_s_1 vss v = v(top_s_1_unit) * v(vdd, vss)
btop_s_0 top_s_0 vss v = v(top_s_0_unit) * v(vdd, vss)
bdump_s_3 dump_s_3 vss v = v(dump_s_3_unit) * v(vdd, vss)
bdump_s_2 dump_s_2 vss v = v(dump_s_2_unit) * v(vdd, vss)
bdump_s_1 dump_s_1 vss v = v(dump_s_1_unit) * v(vdd, vss)
bdump_s_0 dump_s_0 vss v = v(dump_s_0_unit) * v(vdd, vss)

.ends ulua_seq_cosim

* a logic pin as the RTL sees it, switching at half the supply; one threshold, so that an
* edge never passes through x, which Icarus would count as a second edge
.subckt bench_logic_input pin pin_d vdd vss
bunit unit vss v = v(pin, vss) / max(v(vdd, vss), 0.1)
abridge [unit] [pin_d] bench_threshold
.model bench_threshold adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
.ends bench_logic_input
