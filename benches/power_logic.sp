* ulua-fourfold sequencer supply current: the synthesised cells alone, driving the core's driver inputs
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/build/seq/ulua_sequencer.spice"
.include "$ROOT/spice/ulua_core.spice"

.option klu
.param tick=31.25n
.param run_ticks=74
.csparam stop={run_ticks*tick}
.csparam largest_step=8n

* the sequencer on its own supply, so that i(vlogic) is its current alone
vlogic vlogic 0 {vdd}
vload vload 0 {vdd}

* clock and reset through the bench's source impedances. The flip-flops reset asynchronously
* from the operating point, so four ticks of reset serve; rst_n rises half a period after
* the fourth clock edge, clear of it
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tick/2-1n} {tick})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {4.5*tick} 0 {4.5*tick+1n} {vdd})
rrst rst_src rst_n 1k

xseq clk rst_n q_dac_load q_out_valid q_acc_rst q_acc_xfer q_ota_rst q_cm1 q_cm2 q_in_smp q_in_top
+ q_adb1_smp_a q_adb1_top_a q_adb1_smp_b q_adb1_top_b q_adb1_flip_a q_adb1_flip_b
+ q_adb2_smp_a q_adb2_top_a q_adb2_smp_b q_adb2_top_b q_adb2_flip_a q_adb2_flip_b
+ q_adb1_sum_a q_adb1_sum_b q_adb2_sum_a q_adb2_sum_b
+ q_smp_s3 q_smp_s2 q_smp_s1 q_smp_s0 q_top_s3 q_top_s2 q_top_s1 q_top_s0
+ q_dump_s3 q_dump_s2 q_dump_s1 q_dump_s0 vlogic 0 ulua_sequencer

* loads as ulua_core hangs them on each sequencer output, on the second supply
xdac q_dac_load 0 0 vload vload dac_load sky130_fd_sc_hd__buf_2
xov q_out_valid 0 0 vload vload out_valid sky130_fd_sc_hd__buf_4
xp_acc_rst q_acc_rst acc_rst acc_rst_b vload 0 ulua_phase
xp_acc_xfer q_acc_xfer acc_xfer acc_xfer_b vload 0 ulua_phase
xp_ota_rst q_ota_rst ota_rst ota_rst_b vload 0 ulua_phase
xp_cm1 q_cm1 cm1 cm1_b vload 0 ulua_phase
xp_cm2 q_cm2 cm2 cm2_b vload 0 ulua_phase
xp_in_smp q_in_smp in_smp in_smp_b vload 0 ulua_phase
xp_in_top q_in_top in_top in_top_b vload 0 ulua_phase
xp_a1sa q_adb1_smp_a adb1_smp_a adb1_smp_a_b vload 0 ulua_phase
xp_a1ta q_adb1_top_a adb1_top_a adb1_top_a_b vload 0 ulua_phase
xp_a1sb q_adb1_smp_b adb1_smp_b adb1_smp_b_b vload 0 ulua_phase
xp_a1tb q_adb1_top_b adb1_top_b adb1_top_b_b vload 0 ulua_phase
xp_a1fa q_adb1_flip_a adb1_flip_a adb1_flip_a_b vload 0 ulua_phase
xp_a1fb q_adb1_flip_b adb1_flip_b adb1_flip_b_b vload 0 ulua_phase
xp_a2sa q_adb2_smp_a adb2_smp_a adb2_smp_a_b vload 0 ulua_phase
xp_a2ta q_adb2_top_a adb2_top_a adb2_top_a_b vload 0 ulua_phase
xp_a2sb q_adb2_smp_b adb2_smp_b adb2_smp_b_b vload 0 ulua_phase
xp_a2tb q_adb2_top_b adb2_top_b adb2_top_b_b vload 0 ulua_phase
xp_a2fa q_adb2_flip_a adb2_flip_a adb2_flip_a_b vload 0 ulua_phase
xp_a2fb q_adb2_flip_b adb2_flip_b adb2_flip_b_b vload 0 ulua_phase
xp_a1ia q_adb1_sum_a adb1_sum_a adb1_sum_a_b vload 0 ulua_phase
xp_a1ib q_adb1_sum_b adb1_sum_b adb1_sum_b_b vload 0 ulua_phase
xp_a2ia q_adb2_sum_a adb2_sum_a adb2_sum_a_b vload 0 ulua_phase
xp_a2ib q_adb2_sum_b adb2_sum_b adb2_sum_b_b vload 0 ulua_phase
xp_smp_s3 q_smp_s3 smp_s3 smp_s3_b vload 0 ulua_phase
xp_smp_s2 q_smp_s2 smp_s2 smp_s2_b vload 0 ulua_phase
xp_smp_s1 q_smp_s1 smp_s1 smp_s1_b vload 0 ulua_phase
xp_smp_s0 q_smp_s0 smp_s0 smp_s0_b vload 0 ulua_phase
xp_top_s3 q_top_s3 top_s3 top_s3_b vload 0 ulua_phase
xp_top_s2 q_top_s2 top_s2 top_s2_b vload 0 ulua_phase
xp_top_s1 q_top_s1 top_s1 top_s1_b vload 0 ulua_phase
xp_top_s0 q_top_s0 top_s0 top_s0_b vload 0 ulua_phase
xp_dump_s3 q_dump_s3 dump_s3 dump_s3_b vload 0 ulua_phase
xp_dump_s2 q_dump_s2 dump_s2 dump_s2_b vload 0 ulua_phase
xp_dump_s1 q_dump_s1 dump_s1 dump_s1_b vload 0 ulua_phase
xp_dump_s0 q_dump_s0 dump_s0 dump_s0_b vload 0 ulua_phase

.control
save i(vlogic) v(q_out_valid)
* at the project's reltol of 1e-3 the flip-flops lose clock edges whatever the step, and
* at 3e-4 they still lost some at ff, 1.62 V and 125 C, so this run tightens it to 1e-4
option reltol=1e-4
tran 0.1n $&stop 0 $&largest_step
set wr_singlescale
set wr_vecnames
wrdata logic.dat i(vlogic) v(q_out_valid)
.endc

.end
