* settle: full-scale steps of both signs at 32 MHz against the same circuit clocked 8 times slower
.include "$ROOT/benches/ulua_bench.inc"

vdd vdd 0 {vdd}
iref_f vdd iref_f 10u
iref_s vdd iref_s 10u
vcm_dac cm 0 {vdd/2}

* fast circuit: 32 MHz, release at 1 us, input periods of 2 us
* the fast clock stops at 16 us, so the fast circuit rests while the slow one runs
vclk_f clk_f_run 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
bclk_f clk_f_src 0 v = 'time < 16u ? v(clk_f_run) : 0'
rclk_f clk_f_src clk_f 50
vrst_f rst_f_src 0 pwl(0 0 1u 0 1.001u {vdd})
rrst_f rst_f_src rst_f 1k

* slow circuit: 4 MHz, release at 8 us, input periods of 16 us
vclk_s clk_s_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk_s clk_s_src clk_s 50
vrst_s rst_s_src 0 pwl(0 0 8u 0 8.001u {vdd})
rrst_s rst_s_src rst_s 1k

* three periods at +0.5 V, three at -0.5 V, then +0.5 V; each DAC holds what it sees at its dac_load
vx_f x_f 0 pwl(0 0.5 7u 0.5 7.01u -0.5 13u -0.5 13.01u 0.5)
vx_s x_s 0 pwl(0 0.5 56u 0.5 56.01u -0.5 104u -0.5 104.01u 0.5)
xdac_f x_f dac_f in_f_p in_f_n cm 0 bench_dac
xdac_s x_s dac_s in_s_p in_s_n cm 0 bench_dac

* mid-code trims
vg4 gain_trim4 0 {vdd}
vlow low 0 0

xfast vdd 0 iref_f clk_f rst_f in_f_p in_f_n out_f_p out_f_n ov_f dac_f vcm_f
+ gain_trim4 low low low low low low low low low bench_chip
xnext_f out_f_p out_f_n ov_f hold_f_p hold_f_n vdd 0 bench_next_stage
xslow vdd 0 iref_s clk_s rst_s in_s_p in_s_n out_s_p out_s_n ov_s dac_s vcm_s
+ gain_trim4 low low low low low low low low low bench_chip
xnext_s out_s_p out_s_n ov_s hold_s_p hold_s_n vdd 0 bench_next_stage

.control
save v(hold_f_p) v(hold_f_n) v(ov_f) v(hold_s_p) v(hold_s_n) v(ov_s)
+ v(xfast.xcore.a1_p) v(xfast.xcore.a1_n) v(xfast.xcore.a2_p) v(xfast.xcore.a2_n)
+ v(xslow.xcore.a1_p) v(xslow.xcore.a1_n) v(xslow.xcore.a2_p) v(xslow.xcore.a2_n)
+ v(xfast.q_top_s0) v(xslow.q_top_s0)
tran 1n 124u 0 2n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(hold_f_p) v(hold_f_n) v(ov_f) v(hold_s_p) v(hold_s_n) v(ov_s)
+ v(xfast.xcore.a1_p) v(xfast.xcore.a1_n) v(xfast.xcore.a2_p) v(xfast.xcore.a2_n)
+ v(xslow.xcore.a1_p) v(xslow.xcore.a1_n) v(xslow.xcore.a2_p) v(xslow.xcore.a2_n)
.endc
.end
