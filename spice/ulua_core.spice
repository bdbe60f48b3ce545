* ulua_core: the analog macro below the sequencer, with its switch drivers

* a registered phase and its complement for the transmission gates; the complement
* drives the wider PMOS gates, so it gets the larger inverter
.subckt ulua_phase q x x_b vdd vss
xinv q vss vss vdd vdd x_b sky130_fd_sc_hd__inv_2
xbuf x_b vss vss vdd vdd x sky130_fd_sc_hd__inv_1
.ends

.subckt ulua_core vdd vss iref in_p in_n out_p out_n out_valid dac_load vcm
+ gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0
+ offset_trim4 offset_trim3 offset_trim2 offset_trim1 offset_trim0
+ q_dac_load q_out_valid q_acc_rst q_acc_xfer q_ota_rst q_cm1 q_cm2 q_in_smp q_in_top
+ q_adb1_smp_a q_adb1_top_a q_adb1_smp_b q_adb1_top_b q_adb1_flip_a q_adb1_flip_b
+ q_adb2_smp_a q_adb2_top_a q_adb2_smp_b q_adb2_top_b q_adb2_flip_a q_adb2_flip_b
+ q_adb1_sum_a q_adb1_sum_b q_adb2_sum_a q_adb2_sum_b
+ q_smp_s3 q_smp_s2 q_smp_s1 q_smp_s0 q_top_s3 q_top_s2 q_top_s1 q_top_s0
+ q_dump_s3 q_dump_s2 q_dump_s1 q_dump_s0

* the vcm pin gets its own follower, because in reset the OTA outputs tied to vcm_core pull
* that net hundreds of mV from vdd/2 (their output stages run open-loop there)
xbias iref vbp vbn cmref vcm_core vcm vcmi vtrim_p vtrim_n vdd vss ulua_bias

* pin drivers
xdac q_dac_load vss vss vdd vdd dac_load sky130_fd_sc_hd__buf_2
xov q_out_valid vss vss vdd vdd out_valid sky130_fd_sc_hd__buf_4

* switch drivers
xp_acc_rst q_acc_rst acc_rst acc_rst_b vdd vss ulua_phase
xp_acc_xfer q_acc_xfer acc_xfer acc_xfer_b vdd vss ulua_phase
xp_ota_rst q_ota_rst ota_rst ota_rst_b vdd vss ulua_phase
xp_cm1 q_cm1 cm1 cm1_b vdd vss ulua_phase
xp_cm2 q_cm2 cm2 cm2_b vdd vss ulua_phase
xp_in_smp q_in_smp in_smp in_smp_b vdd vss ulua_phase
xp_in_top q_in_top in_top in_top_b vdd vss ulua_phase
xp_a1sa q_adb1_smp_a adb1_smp_a adb1_smp_a_b vdd vss ulua_phase
xp_a1ta q_adb1_top_a adb1_top_a adb1_top_a_b vdd vss ulua_phase
xp_a1sb q_adb1_smp_b adb1_smp_b adb1_smp_b_b vdd vss ulua_phase
xp_a1tb q_adb1_top_b adb1_top_b adb1_top_b_b vdd vss ulua_phase
xp_a1fa q_adb1_flip_a adb1_flip_a adb1_flip_a_b vdd vss ulua_phase
xp_a1fb q_adb1_flip_b adb1_flip_b adb1_flip_b_b vdd vss ulua_phase
xp_a2sa q_adb2_smp_a adb2_smp_a adb2_smp_a_b vdd vss ulua_phase
xp_a2ta q_adb2_top_a adb2_top_a adb2_top_a_b vdd vss ulua_phase
xp_a2sb q_adb2_smp_b adb2_smp_b adb2_smp_b_b vdd vss ulua_phase
xp_a2tb q_adb2_top_b adb2_top_b adb2_top_b_b vdd vss ulua_phase
xp_a2fa q_adb2_flip_a adb2_flip_a adb2_flip_a_b vdd vss ulua_phase
xp_a2fb q_adb2_flip_b adb2_flip_b adb2_flip_b_b vdd vss ulua_phase
xp_a1ia q_adb1_sum_a adb1_sum_a adb1_sum_a_b vdd vss ulua_phase
xp_a1ib q_adb1_sum_b adb1_sum_b adb1_sum_b_b vdd vss ulua_phase
xp_a2ia q_adb2_sum_a adb2_sum_a adb2_sum_a_b vdd vss ulua_phase
xp_a2ib q_adb2_sum_b adb2_sum_b adb2_sum_b_b vdd vss ulua_phase
xp_smp_s3 q_smp_s3 smp_s3 smp_s3_b vdd vss ulua_phase
xp_smp_s2 q_smp_s2 smp_s2 smp_s2_b vdd vss ulua_phase
xp_smp_s1 q_smp_s1 smp_s1 smp_s1_b vdd vss ulua_phase
xp_smp_s0 q_smp_s0 smp_s0 smp_s0_b vdd vss ulua_phase
xp_top_s3 q_top_s3 top_s3 top_s3_b vdd vss ulua_phase
xp_top_s2 q_top_s2 top_s2 top_s2_b vdd vss ulua_phase
xp_top_s1 q_top_s1 top_s1 top_s1_b vdd vss ulua_phase
xp_top_s0 q_top_s0 top_s0 top_s0_b vdd vss ulua_phase
xp_dump_s3 q_dump_s3 dump_s3 dump_s3_b vdd vss ulua_phase
xp_dump_s2 q_dump_s2 dump_s2 dump_s2_b vdd vss ulua_phase
xp_dump_s1 q_dump_s1 dump_s1 dump_s1_b vdd vss ulua_phase
xp_dump_s0 q_dump_s0 dump_s0 dump_s0_b vdd vss ulua_phase

* first delay block: 2 pF a side, so its noise reaches the output through at most 1.1 of tap weight
xadb1 in_p in_n a1_p a1_n
+ adb1_smp_a adb1_smp_a_b adb1_top_a adb1_top_a_b adb1_smp_b adb1_smp_b_b adb1_top_b adb1_top_b_b
+ adb1_flip_a adb1_flip_a_b adb1_flip_b adb1_flip_b_b adb1_sum_a adb1_sum_a_b adb1_sum_b adb1_sum_b_b
+ ota_rst ota_rst_b cm1 cm1_b cm2 cm2_b
+ vbp vbn cmref vcm_core vcmi vdd vss ulua_adb wc=22.21 nc=2 ms=4 mf=4 cadd=1000

* second delay block: 0.5 pF a side, read only by taps of 3/48 at most
xadb2 a1_p a1_n a2_p a2_n
+ adb2_smp_a adb2_smp_a_b adb2_top_a adb2_top_a_b adb2_smp_b adb2_smp_b_b adb2_top_b adb2_top_b_b
+ adb2_flip_a adb2_flip_a_b adb2_flip_b adb2_flip_b_b adb2_sum_a adb2_sum_a_b adb2_sum_b adb2_sum_b_b
+ ota_rst ota_rst_b cm1 cm1_b cm2 cm2_b
+ vbp vbn cmref vcm_core vcmi vdd vss ulua_adb wc=15.66 nc=1 ms=1 mf=2 cadd=200

xacc in_p in_n a1_p a1_n a2_p a2_n out_p out_n
+ in_smp in_smp_b in_top in_top_b
+ smp_s0 smp_s0_b smp_s1 smp_s1_b smp_s2 smp_s2_b smp_s3 smp_s3_b
+ top_s0 top_s0_b top_s1 top_s1_b top_s2 top_s2_b top_s3 top_s3_b
+ dump_s0 dump_s0_b dump_s1 dump_s1_b dump_s2 dump_s2_b dump_s3 dump_s3_b
+ acc_rst acc_rst_b acc_xfer acc_xfer_b ota_rst ota_rst_b cm1 cm1_b cm2 cm2_b
+ gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0
+ offset_trim4 offset_trim3 offset_trim2 offset_trim1 offset_trim0
+ vbp vbn cmref vcm_core vcmi vtrim_p vtrim_n vdd vss ulua_accumulator

* estimated wire loads between blocks
cw_in_p in_p vss 30f
cw_in_n in_n vss 30f
cw_a1_p a1_p vss 40f
cw_a1_n a1_n vss 40f
cw_a2_p a2_p vss 20f
cw_a2_n a2_n vss 20f
cw_vcm vcm_core vss 100f
cw_vcm_pin vcm vss 50f
.ends
