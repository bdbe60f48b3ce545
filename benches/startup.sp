* startup: supply ramp from zero, one circuit with every capacitor empty and one with its capacitors at vdd
.include "$ROOT/benches/ulua_bench.inc"

vdd_a vdd_a 0 pwl(0 0 5u {vdd})
vdd_b vdd_b 0 pwl(0 0 5u {vdd})
vramp vramp 0 pwl(0 0 5u {vdd})
iref_a vdd_a iref_a 10u
iref_b vdd_b iref_b 10u
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
rclk clk_src clk 50

* release half a microsecond after the ramp for one, 22 ticks later for the other
vrst_a rst_a_src 0 pwl(0 0 5.5u 0 5.501u {vdd})
rrst_a rst_a_src rst_a 1k
vrst_b rst_b_src 0 pwl(0 0 6.1875u 0 6.1885u {vdd})
rrst_b rst_b_src rst_b 1k

* zero input about the ramping mid-supply
bcm cm 0 v = 'v(vramp)/2'
vx x 0 0
xdac_a x dac_a in_a_p in_a_n cm 0 bench_dac
xdac_b x dac_b in_b_p in_b_n cm 0 bench_dac

bg4_a g4_a 0 v = 'v(vdd_a)'
bg4_b g4_b 0 v = 'v(vdd_b)'
vlow low 0 0

xa vdd_a 0 iref_a clk rst_a in_a_p in_a_n out_a_p out_a_n ov_a dac_a vcm_a
+ g4_a low low low low low low low low low bench_chip
xnext_a out_a_p out_a_n ov_a hold_a_p hold_a_n vdd_a 0 bench_next_stage
xb vdd_b 0 iref_b clk rst_b in_b_p in_b_n out_b_p out_b_n ov_b dac_b vcm_b
+ g4_b low low low low low low low low low bench_chip
xnext_b out_b_p out_b_n ov_b hold_b_p hold_b_n vdd_b 0 bench_next_stage

* the second circuit starts with the summing side of every delay and feedback capacitor at vdd
.ic v(xb.xcore.xadb1.ta_p)={vdd} v(xb.xcore.xadb1.ta_n)={vdd} v(xb.xcore.xadb1.tb_p)={vdd} v(xb.xcore.xadb1.tb_n)={vdd}
+ v(xb.xcore.xadb2.ta_p)={vdd} v(xb.xcore.xadb2.ta_n)={vdd} v(xb.xcore.xadb2.tb_p)={vdd} v(xb.xcore.xadb2.tb_n)={vdd}
+ v(xb.xcore.xadb1.sum_p)={vdd} v(xb.xcore.xadb1.sum_n)={vdd} v(xb.xcore.xadb2.sum_p)={vdd} v(xb.xcore.xadb2.sum_n)={vdd}
+ v(xb.xcore.xacc.sum_p)={vdd} v(xb.xcore.xacc.sum_n)={vdd}

.control
save v(hold_a_p) v(hold_a_n) v(ov_a) v(hold_b_p) v(hold_b_n) v(ov_b) i(vdd_a) i(vdd_b) v(vdd_a)
+ v(xa.xcore.a1_p) v(xa.xcore.a1_n) v(xa.xcore.a2_p) v(xa.xcore.a2_n)
+ v(xb.xcore.a1_p) v(xb.xcore.a1_n) v(xb.xcore.a2_p) v(xb.xcore.a2_n)
tran 1n 30u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(hold_a_p) v(hold_a_n) v(ov_a) v(hold_b_p) v(hold_b_n) v(ov_b) i(vdd_a) i(vdd_b) v(vdd_a)
+ v(xa.xcore.a1_p) v(xa.xcore.a1_n) v(xa.xcore.a2_p) v(xa.xcore.a2_n)
+ v(xb.xcore.a1_p) v(xb.xcore.a1_n) v(xb.xcore.a2_p) v(xb.xcore.a2_n)
.endc
.end
