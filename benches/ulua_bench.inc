* bench parts shared by the whole-circuit decks

.include "$ROOT/spice/ulua_adb_amp.spice"
.include "$ROOT/spice/ulua_adb.spice"
.include "$ROOT/spice/ulua_accumulator.spice"
.include "$ROOT/spice/ulua_core.spice"
.include "$ROOT/benches/seq_cosim.inc"

* the macro with its sequencer run from the RTL through d_cosim; clk_d and rst_n_d are digital
.subckt bench_chip vdd vss iref clk_d rst_n_d in_p in_n out_p out_n out_valid dac_load vcm
+ gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0
+ offset_trim4 offset_trim3 offset_trim2 offset_trim1 offset_trim0
xseq clk_d rst_n_d q_dac_load q_out_valid q_acc_rst q_acc_xfer q_ota_rst q_cm1 q_cm2 q_in_smp q_in_top
+ q_adb1_smp_a q_adb1_top_a q_adb1_smp_b q_adb1_top_b q_adb1_flip_a q_adb1_flip_b
+ q_adb2_smp_a q_adb2_top_a q_adb2_smp_b q_adb2_top_b q_adb2_flip_a q_adb2_flip_b
+ q_adb1_sum_a q_adb1_sum_b q_adb2_sum_a q_adb2_sum_b
+ q_smp_s3 q_smp_s2 q_smp_s1 q_smp_s0 q_top_s3 q_top_s2 q_top_s1 q_top_s0
+ q_dump_s3 q_dump_s2 q_dump_s1 q_dump_s0 vdd vss ulua_seq_cosim
xcore vdd vss iref in_p in_n out_p out_n out_valid dac_load vcm
+ gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0
+ offset_trim4 offset_trim3 offset_trim2 offset_trim1 offset_trim0
+ q_dac_load q_out_valid q_acc_rst q_acc_xfer q_ota_rst q_cm1 q_cm2 q_in_smp q_in_top
+ q_adb1_smp_a q_adb1_top_a q_adb1_smp_b q_adb1_top_b q_adb1_flip_a q_adb1_flip_b
+ q_adb2_smp_a q_adb2_top_a q_adb2_smp_b q_adb2_top_b q_adb2_flip_a q_adb2_flip_b
+ q_adb1_sum_a q_adb1_sum_b q_adb2_sum_a q_adb2_sum_b
+ q_smp_s3 q_smp_s2 q_smp_s1 q_smp_s0 q_top_s3 q_top_s2 q_top_s1 q_top_s0
+ q_dump_s3 q_dump_s2 q_dump_s1 q_dump_s0 ulua_core
.ends

* the DAC: tracks the differential value x while dac_load is high, holds it after,
* and drives both pins about its common mode through 500 ohm
.subckt bench_dac x dac_load in_p in_n cm vss
sdac x xh dac_load vss bench_dac_switch
chold xh vss 5p
ep dp vss vol='v(cm) + v(xh)/2'
en dn vss vol='v(cm) - v(xh)/2'
rp dp in_p 500
rn dn in_n 500
.model bench_dac_switch sw vt=0.8 vh=0.05 ron=100 roff=1e12
.ends

* the next stage: 1 pF a side that tracks while out_valid is high
.subckt bench_next_stage out_p out_n ov hold_p hold_n vdd vss
xinv ov vss vss vdd vdd ov_b sky130_fd_sc_hd__inv_2
xsp out_p hold_p ov ov_b vdd vss ulua_tg m=2
xsn out_n hold_n ov ov_b vdd vss ulua_tg m=2
xcp hold_p vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcn hold_n vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
.ends
