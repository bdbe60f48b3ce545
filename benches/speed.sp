* speed: the whole circuit for 10 us after release, timed by the caller
.include "$ROOT/benches/ulua_bench.inc"
* the compiled sequencer from the run folder, build/signoff/NAME/spec/speed/CORNER
.param seq_vvp="../../../../../../build/seq/ulua_sequencer.vvp"
.option klu

* the supply ramps up over 1 us and the circuit leaves reset half a clock period after 1.5 us,
* clocked as the benches clock it (benches/wholechip.py, clock_source)
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref 10u
bclk clk_src 0 v = '{vdd} * ((time - 0.49n) / 31.25n - floor((time - 0.49n) / 31.25n) < 0.5 ? 1 : 0)'
vedge edge 0 pwl(0 0 31.25n 1) r=0 td=0.5n
redge edge 0 1k
rclk clk_src clk 50
xclk_in clk clk_d vdd 0 bench_logic_input
vrst rst_src 0 pwl(0 0 1.515625u 0 1.516625u {vdd})
rrst rst_src rst_n 1k
xrst_in rst_n rst_n_d vdd 0 bench_logic_input
vcm_dac cm 0 {vdd/2}

* the tone plan: 25 kHz from 3.5 us, 50 kHz from 31.5 us, 5 kHz from 49.5 us, each from a zero crossing
bx x 0 v = '0.5 * (time < 31.5u ? (time > 3.5u ? sin(6.283185307 * 25k * (time - 3.5u)) : 0)
+ : (time < 49.5u ? sin(6.283185307 * 50k * (time - 31.5u)) : sin(6.283185307 * 5k * (time - 49.5u))))'
xdac x dac_load in_p in_n cm 0 bench_dac

* mid-code trims
vg4 gain_trim4 0 {vdd}
vg3 gain_trim3 0 0
vg2 gain_trim2 0 0
vg1 gain_trim1 0 0
vg0 gain_trim0 0 0
vo4 offset_trim4 0 0
vo3 offset_trim3 0 0
vo2 offset_trim2 0 0
vo1 offset_trim1 0 0
vo0 offset_trim0 0 0

xchip vdd 0 iref clk_d rst_n_d in_p in_n out_p out_n ov dac_load vcm
+ gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0
+ offset_trim4 offset_trim3 offset_trim2 offset_trim1 offset_trim0 bench_chip
xnext out_p out_n ov hold_p hold_n vdd 0 bench_next_stage

.control
save v(hold_p) v(hold_n) v(ov)
set xtrtol=4
tran 1n 11.5u 0 8n
set wr_singlescale
set wr_vecnames
wrdata speed.dat v(hold_p) v(hold_n) v(ov)
rusage all
.endc
.end
