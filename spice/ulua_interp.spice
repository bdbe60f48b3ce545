* ulua_interp: the macro, its synthesised sequencer and the analog core

.subckt ulua_interp vdd vss iref clk rst_n in_p in_n out_p out_n out_valid dac_load vcm
+ gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0
+ offset_trim4 offset_trim3 offset_trim2 offset_trim1 offset_trim0
xseq clk rst_n q_dac_load q_out_valid q_acc_rst q_acc_xfer q_ota_rst q_cm1 q_cm2 q_in_smp q_in_top
+ q_adb1_smp_a q_adb1_top_a q_adb1_smp_b q_adb1_top_b q_adb1_flip_a q_adb1_flip_b
+ q_adb2_smp_a q_adb2_top_a q_adb2_smp_b q_adb2_top_b q_adb2_flip_a q_adb2_flip_b
+ q_adb1_sum_a q_adb1_sum_b q_adb2_sum_a q_adb2_sum_b
+ q_smp_s3 q_smp_s2 q_smp_s1 q_smp_s0 q_top_s3 q_top_s2 q_top_s1 q_top_s0
+ q_dump_s3 q_dump_s2 q_dump_s1 q_dump_s0 vdd vss ulua_sequencer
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
