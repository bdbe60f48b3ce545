* ulua-fourfold accumulator loop gain in its transfer phase, drawn cells extracted
.include "$ROOT/build/xschem/ulua_bias.spice"

.param l_dc=1e9

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias and references: the macro's bias schematic, kit devices only, from the pin's 10 uA
iref vdd iref 10u
xbias iref vbp vbn cmref vcm vcm_pin vcmi vtrim_p vtrim_n vdd 0 ulua_bias

* one tap: sample switch, top switch, and the two dump switches into the summing node
.subckt bench_tap src bottom top sum vcm vcmi sample sample_b dump dump_b vdd vss ms=1
xs src bottom sample sample_b vdd vss ulua_tg m={ms}
xt top vcmi sample sample_b vdd vss ulua_tg m={ms}
xdb bottom vcm dump dump_b vdd vss ulua_tg m={ms}
xdt top sum dump dump_b vdd vss ulua_tg m={ms}
.ends

* amplifier, loop broken at its gates and at cmc
xota gate_n gate_p out_p out_n o1p o1n cmc_b vbp vbn vdd 0 ulua_ota
xcmfb out_p out_n cmc_a vcm cmref lo hi hi lo lo hi vdd 0 ulua_cmfb

xarray t0_p b0_p t1_p b1_p t2_p b2_p t3_p b3_p t4_p b4_p t5_p b5_p
+ t6_p b6_p t7_p b7_p t8_p b8_p t9_p b9_p t10_p b10_p t11_p b11_p
+ t0_n b0_n t1_n b1_n t2_n b2_n t3_n b3_n t4_n b4_n t5_n b5_n
+ t6_n b6_n t7_n b7_n t8_n b8_n t9_n b9_n t10_n b10_n t11_n b11_n
+ sum_p sum_n out_p out_n g0_p g1_p g2_p g3_p g4_p g0_n g1_n g2_n g3_n g4_n
+ o0_p o1_p o2_p o3_p o0_n o1_n o2_n o3_n ulua_acc_array

* slot S2: h1, h5 and h9 dump (54 units a side, as in every slot), h7, h8 and h10 sample
* from the delay blocks (held at vcm here), the others hold their charge with every switch open
xh0_p vcm b0_p t0_p sum_p vcm vcmi lo hi lo hi vdd 0 bench_tap
xh0_n vcm b0_n t0_n sum_n vcm vcmi lo hi lo hi vdd 0 bench_tap
xh1_p vcm b1_p t1_p sum_p vcm vcmi lo hi hi lo vdd 0 bench_tap
xh1_n vcm b1_n t1_n sum_n vcm vcmi lo hi hi lo vdd 0 bench_tap
xh2_p vcm b2_p t2_p sum_p vcm vcmi lo hi lo hi vdd 0 bench_tap
xh2_n vcm b2_n t2_n sum_n vcm vcmi lo hi lo hi vdd 0 bench_tap
xh3_p vcm b3_p t3_p sum_p vcm vcmi lo hi lo hi vdd 0 bench_tap
xh3_n vcm b3_n t3_n sum_n vcm vcmi lo hi lo hi vdd 0 bench_tap
xh4_p vcm b4_p t4_p sum_p vcm vcmi lo hi lo hi vdd 0 bench_tap ms=2
xh4_n vcm b4_n t4_n sum_n vcm vcmi lo hi lo hi vdd 0 bench_tap ms=2
xh5_p vcm b5_p t5_p sum_p vcm vcmi lo hi hi lo vdd 0 bench_tap ms=2
xh5_n vcm b5_n t5_n sum_n vcm vcmi lo hi hi lo vdd 0 bench_tap ms=2
xh6_p vcm b6_p t6_p sum_p vcm vcmi lo hi lo hi vdd 0 bench_tap ms=2
xh6_n vcm b6_n t6_n sum_n vcm vcmi lo hi lo hi vdd 0 bench_tap ms=2
xh7_p vcm b7_p t7_p sum_p vcm vcmi hi lo lo hi vdd 0 bench_tap ms=2
xh7_n vcm b7_n t7_n sum_n vcm vcmi hi lo lo hi vdd 0 bench_tap ms=2
xh8_p vcm b8_p t8_p sum_p vcm vcmi hi lo lo hi vdd 0 bench_tap
xh8_n vcm b8_n t8_n sum_n vcm vcmi hi lo lo hi vdd 0 bench_tap
xh9_p vcm b9_p t9_p sum_p vcm vcmi lo hi hi lo vdd 0 bench_tap
xh9_n vcm b9_n t9_n sum_n vcm vcmi lo hi hi lo vdd 0 bench_tap
xh10_p vcm b10_p t10_p sum_p vcm vcmi hi lo lo hi vdd 0 bench_tap
xh10_n vcm b10_n t10_n sum_n vcm vcmi hi lo lo hi vdd 0 bench_tap
xh11_p vcm b11_p t11_p sum_p vcm vcmi lo hi lo hi vdd 0 bench_tap
xh11_n vcm b11_n t11_n sum_n vcm vcmi lo hi lo hi vdd 0 bench_tap

* reset switches, open
xrs_p sum_p vcmi lo hi vdd 0 ulua_tg m=4
xrs_n sum_n vcmi lo hi vdd 0 ulua_tg m=4
xro_p out_p vcm lo hi vdd 0 ulua_tg m=8
xro_n out_n vcm lo hi vdd 0 ulua_tg m=8
xr1 o1p o1n lo hi vdd 0 ulua_tg m=4
xrd out_p out_n lo hi vdd 0 ulua_tg m=8

* gain trim at code 16: the 4-unit capacitor across the feedback, the others parked on vcm
xgf4_p g4_p out_p hi lo vdd 0 ulua_tg
xgf4_n g4_n out_n hi lo vdd 0 ulua_tg
xgp4_p g4_p vcm lo hi vdd 0 ulua_tg
xgp4_n g4_n vcm lo hi vdd 0 ulua_tg
xgf3_p g3_p out_p lo hi vdd 0 ulua_tg
xgf3_n g3_n out_n lo hi vdd 0 ulua_tg
xgp3_p g3_p vcm hi lo vdd 0 ulua_tg
xgp3_n g3_n vcm hi lo vdd 0 ulua_tg
xgf2_p g2_p out_p lo hi vdd 0 ulua_tg
xgf2_n g2_n out_n lo hi vdd 0 ulua_tg
xgp2_p g2_p vcm hi lo vdd 0 ulua_tg
xgp2_n g2_n vcm hi lo vdd 0 ulua_tg
xgf1_p g1_p out_p lo hi vdd 0 ulua_tg
xgf1_n g1_n out_n lo hi vdd 0 ulua_tg
xgp1_p g1_p vcm hi lo vdd 0 ulua_tg
xgp1_n g1_n vcm hi lo vdd 0 ulua_tg
xgf0_p g0_p out_p lo hi vdd 0 ulua_tg
xgf0_n g0_n out_n lo hi vdd 0 ulua_tg
xgp0_p g0_p vcm hi lo vdd 0 ulua_tg
xgp0_n g0_n vcm hi lo vdd 0 ulua_tg

* offset trim at full magnitude, the heaviest load: all 15 units on the bus, which the
* transfer switch holds on one trim reference
xof3_p o3_p bus_p hi lo vdd 0 ulua_tg
xof3_n o3_n bus_n hi lo vdd 0 ulua_tg
xof2_p o2_p bus_p hi lo vdd 0 ulua_tg
xof2_n o2_n bus_n hi lo vdd 0 ulua_tg
xof1_p o1_p bus_p hi lo vdd 0 ulua_tg
xof1_n o1_n bus_n hi lo vdd 0 ulua_tg
xof0_p o0_p bus_p hi lo vdd 0 ulua_tg
xof0_n o0_n bus_n hi lo vdd 0 ulua_tg
xtx_p bus_p vtrim_n hi lo vdd 0 ulua_tg
xtx_n bus_n vtrim_p hi lo vdd 0 ulua_tg
xtr_p bus_p vtrim_p lo hi vdd 0 ulua_tg
xtr_n bus_n vtrim_n lo hi vdd 0 ulua_tg

* the next stage tracking: 1 pF a side behind its switch
xnp out_p hold_p hi lo vdd 0 ulua_tg m=2
xnn out_n hold_n hi lo vdd 0 ulua_tg m=2
xcp hold_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mf=1 m=1
xcn hold_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mf=1 m=1

* double injection at the gates and at cmc
vjp gate_p sum_p dc 0 ac 0.5
vjn gate_n sum_n dc 0 ac 0.5 180
ijp 0 gate_p dc 0 ac 0
ijn 0 gate_n dc 0 ac 0 180
vjc cmc_b cmc_a dc 0 ac 1
ijc 0 cmc_b dc 0 ac 0

* operating point: the summing nodes and cmc hold charge alone, so inductors stand in for
* the reset at DC and are open over the whole sweep
bsp dcp 0 v=v(vcmi)+0.5*(v(out_p)-v(out_n))
bsn dcn 0 v=v(vcmi)+0.5*(v(out_n)-v(out_p))
bsc dcc 0 v=v(cmref)+0.5*(v(out_p)+v(out_n))-v(vcm)
lsp dcp sum_p {l_dc}
lsn dcn sum_n {l_dc}
lsc dcc cmc_a {l_dc}

.control
ac dec 40 100 2g
set voltage_run = $curplot
alter @vjp[acmag]=0
alter @vjn[acmag]=0
alter @vjc[acmag]=0
alter @ijp[acmag]=0.5
alter @ijn[acmag]=0.5
alter @ijc[acmag]=1
ac dec 40 100 2g

* Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv_dm = -({$voltage_run}.v(sum_p)-{$voltage_run}.v(sum_n))/({$voltage_run}.v(gate_p)-{$voltage_run}.v(gate_n))
let ti_dm = (i(vjp)-i(vjn))/(1-(i(vjp)-i(vjn)))
let t_dm = (tv_dm*ti_dm-1)/(tv_dm+ti_dm+2)
let tv_cm = -{$voltage_run}.v(cmc_a)/{$voltage_run}.v(cmc_b)
let ti_cm = i(vjc)/(1-i(vjc))
let t_cm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)
let a_dm = mag(({$voltage_run}.v(out_p)-{$voltage_run}.v(out_n))/({$voltage_run}.v(gate_p)-{$voltage_run}.v(gate_n)))
let gain_db = db(a_dm[0])

let failed = 0
foreach loop dm cm
  let mag_$loop = mag(t_$loop)
  let phd_$loop = 180/pi*cph(t_$loop)
  let phase_low = phd_$loop
  if abs(phase_low[0]) > 30
    echo "error: the $loop loop is not negative feedback at 100 Hz"
    let failed = 1
  end
  let ugf_$loop = 0
  meas ac ugf_$loop when mag_$loop=1 fall=1
  if ugf_$loop = 0
    echo "error: no crossover found in the $loop loop"
    let failed = 1
  end
  let ph_$loop = -1000
  meas ac ph_$loop find phd_$loop at=ugf_$loop
  if ph_$loop = -1000
    echo "error: no phase found in the $loop loop"
    let failed = 1
  end
end

if failed = 0
  let pm_deg = 180+ph_dm
  let ugf_mhz = ugf_dm/1e6
  let pm_cm_deg = 180+ph_cm
  let ugf_cm_mhz = ugf_cm/1e6
  print pm_deg ugf_mhz pm_cm_deg ugf_cm_mhz gain_db
end
.endc

.end
