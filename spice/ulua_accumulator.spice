* ulua_accumulator: shared output accumulator of the four polyphase filters

* one tap capacitor's switches: sample on the bottom plate, dump into the summing node
.subckt ulua_tap src bot top sum vcm vcmi smp smp_b tp tp_b dump dump_b vdd vss ms=1
xs src bot smp smp_b vdd vss ulua_tg m={ms}
xt top vcmi tp tp_b vdd vss ulua_tg m={ms}
xdb bot vcm dump dump_b vdd vss ulua_tg m={ms}
xdt top sum dump dump_b vdd vss ulua_tg m={ms}
.ends

.subckt ulua_accumulator in_p in_n a1_p a1_n a2_p a2_n out_p out_n
+ in_smp in_smp_b in_top in_top_b
+ smp_s0 smp_s0_b smp_s1 smp_s1_b smp_s2 smp_s2_b smp_s3 smp_s3_b
+ top_s0 top_s0_b top_s1 top_s1_b top_s2 top_s2_b top_s3 top_s3_b
+ dump_s0 dump_s0_b dump_s1 dump_s1_b dump_s2 dump_s2_b dump_s3 dump_s3_b
+ acc_rst acc_rst_b acc_xfer acc_xfer_b ota_rst ota_rst_b cm1 cm1_b cm2 cm2_b
+ gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0
+ offset_trim4 offset_trim3 offset_trim2 offset_trim1 offset_trim0
+ vbp vbn cmref vcm vcmi vtrim_p vtrim_n vdd vss

* amplifier: sum_p faces the inverting input of out_p
xota sum_n sum_p out_p out_n o1p o1n cmc vbp vbn vdd vss ulua_ota
xcmfb out_p out_n cmc vcm cmref cm1 cm1_b cm2 cm2_b ota_rst ota_rst_b vdd vss ulua_cmfb

xarray t0_p b0_p t1_p b1_p t2_p b2_p t3_p b3_p t4_p b4_p t5_p b5_p
+ t6_p b6_p t7_p b7_p t8_p b8_p t9_p b9_p t10_p b10_p t11_p b11_p
+ t0_n b0_n t1_n b1_n t2_n b2_n t3_n b3_n t4_n b4_n t5_n b5_n
+ t6_n b6_n t7_n b7_n t8_n b8_n t9_n b9_n t10_n b10_n t11_n b11_n
+ sum_p sum_n out_p out_n g0_p g1_p g2_p g3_p g4_p g0_n g1_n g2_n g3_n g4_n
+ o0_p o1_p o2_p o3_p o0_n o1_n o2_n o3_n ulua_acc_array

* taps h0 to h2 read the input at the common instant; h0 and h1 are negative, so crossed
xh0_p in_n b0_p t0_p sum_p vcm vcmi in_smp in_smp_b in_top in_top_b dump_s1 dump_s1_b vdd vss ulua_tap
xh0_n in_p b0_n t0_n sum_n vcm vcmi in_smp in_smp_b in_top in_top_b dump_s1 dump_s1_b vdd vss ulua_tap
xh1_p in_n b1_p t1_p sum_p vcm vcmi in_smp in_smp_b in_top in_top_b dump_s2 dump_s2_b vdd vss ulua_tap
xh1_n in_p b1_n t1_n sum_n vcm vcmi in_smp in_smp_b in_top in_top_b dump_s2 dump_s2_b vdd vss ulua_tap
xh2_p in_p b2_p t2_p sum_p vcm vcmi in_smp in_smp_b in_top in_top_b dump_s3 dump_s3_b vdd vss ulua_tap
xh2_n in_n b2_n t2_n sum_n vcm vcmi in_smp in_smp_b in_top in_top_b dump_s3 dump_s3_b vdd vss ulua_tap

* taps h3 to h8 read the first delay block
xh3_p a1_p b3_p t3_p sum_p vcm vcmi smp_s3 smp_s3_b top_s3 top_s3_b dump_s0 dump_s0_b vdd vss ulua_tap
xh3_n a1_n b3_n t3_n sum_n vcm vcmi smp_s3 smp_s3_b top_s3 top_s3_b dump_s0 dump_s0_b vdd vss ulua_tap
xh4_p a1_p b4_p t4_p sum_p vcm vcmi smp_s3 smp_s3_b top_s3 top_s3_b dump_s1 dump_s1_b vdd vss ulua_tap ms=2
xh4_n a1_n b4_n t4_n sum_n vcm vcmi smp_s3 smp_s3_b top_s3 top_s3_b dump_s1 dump_s1_b vdd vss ulua_tap ms=2
xh5_p a1_p b5_p t5_p sum_p vcm vcmi smp_s0 smp_s0_b top_s0 top_s0_b dump_s2 dump_s2_b vdd vss ulua_tap ms=2
xh5_n a1_n b5_n t5_n sum_n vcm vcmi smp_s0 smp_s0_b top_s0 top_s0_b dump_s2 dump_s2_b vdd vss ulua_tap ms=2
xh6_p a1_p b6_p t6_p sum_p vcm vcmi smp_s1 smp_s1_b top_s1 top_s1_b dump_s3 dump_s3_b vdd vss ulua_tap ms=2
xh6_n a1_n b6_n t6_n sum_n vcm vcmi smp_s1 smp_s1_b top_s1 top_s1_b dump_s3 dump_s3_b vdd vss ulua_tap ms=2
xh7_p a1_p b7_p t7_p sum_p vcm vcmi smp_s2 smp_s2_b top_s2 top_s2_b dump_s0 dump_s0_b vdd vss ulua_tap ms=2
xh7_n a1_n b7_n t7_n sum_n vcm vcmi smp_s2 smp_s2_b top_s2 top_s2_b dump_s0 dump_s0_b vdd vss ulua_tap ms=2
xh8_p a1_p b8_p t8_p sum_p vcm vcmi smp_s2 smp_s2_b top_s2 top_s2_b dump_s1 dump_s1_b vdd vss ulua_tap
xh8_n a1_n b8_n t8_n sum_n vcm vcmi smp_s2 smp_s2_b top_s2 top_s2_b dump_s1 dump_s1_b vdd vss ulua_tap

* taps h9 to h11 read the second delay block; h10 and h11 are negative, so crossed
xh9_p a2_p b9_p t9_p sum_p vcm vcmi smp_s1 smp_s1_b top_s1 top_s1_b dump_s2 dump_s2_b vdd vss ulua_tap
xh9_n a2_n b9_n t9_n sum_n vcm vcmi smp_s1 smp_s1_b top_s1 top_s1_b dump_s2 dump_s2_b vdd vss ulua_tap
xh10_p a2_n b10_p t10_p sum_p vcm vcmi smp_s2 smp_s2_b top_s2 top_s2_b dump_s3 dump_s3_b vdd vss ulua_tap
xh10_n a2_p b10_n t10_n sum_n vcm vcmi smp_s2 smp_s2_b top_s2 top_s2_b dump_s3 dump_s3_b vdd vss ulua_tap
xh11_p a2_n b11_p t11_p sum_p vcm vcmi smp_s3 smp_s3_b top_s3 top_s3_b dump_s0 dump_s0_b vdd vss ulua_tap
xh11_n a2_p b11_n t11_n sum_n vcm vcmi smp_s3 smp_s3_b top_s3 top_s3_b dump_s0 dump_s0_b vdd vss ulua_tap

* feedback reset; the first-stage outputs are joined too, because the open-loop OTA
* otherwise fights the output switches through its Miller capacitors and leaves 10 % behind
xrs_p sum_p vcmi acc_rst acc_rst_b vdd vss ulua_tg m=4
xrs_n sum_n vcmi acc_rst acc_rst_b vdd vss ulua_tg m=4
xro_p out_p vcm acc_rst acc_rst_b vdd vss ulua_tg m=8
xro_n out_n vcm acc_rst acc_rst_b vdd vss ulua_tg m=8
xr1 o1p o1n acc_rst acc_rst_b vdd vss ulua_tg m=4

* the outputs are joined as well: at ss, 1.62 V and -40 C the gates to vcm near mid-rail
* are close to threshold, and without this gate 0.38 mV of a 0.5 V output was left on the
* feedback capacitor after the two-tick reset
xrd out_p out_n acc_rst acc_rst_b vdd vss ulua_tg m=8

* gain trim: a set bit puts its capacitor across the feedback capacitor, a clear one parks it on vcm
xgi4 gain_trim4 vss vss vdd vdd gain_trim4_b sky130_fd_sc_hd__inv_1
xgi3 gain_trim3 vss vss vdd vdd gain_trim3_b sky130_fd_sc_hd__inv_1
xgi2 gain_trim2 vss vss vdd vdd gain_trim2_b sky130_fd_sc_hd__inv_1
xgi1 gain_trim1 vss vss vdd vdd gain_trim1_b sky130_fd_sc_hd__inv_1
xgi0 gain_trim0 vss vss vdd vdd gain_trim0_b sky130_fd_sc_hd__inv_1
xgf4_p g4_p out_p gain_trim4 gain_trim4_b vdd vss ulua_tg
xgf4_n g4_n out_n gain_trim4 gain_trim4_b vdd vss ulua_tg
xgf3_p g3_p out_p gain_trim3 gain_trim3_b vdd vss ulua_tg
xgf3_n g3_n out_n gain_trim3 gain_trim3_b vdd vss ulua_tg
xgf2_p g2_p out_p gain_trim2 gain_trim2_b vdd vss ulua_tg
xgf2_n g2_n out_n gain_trim2 gain_trim2_b vdd vss ulua_tg
xgf1_p g1_p out_p gain_trim1 gain_trim1_b vdd vss ulua_tg
xgf1_n g1_n out_n gain_trim1 gain_trim1_b vdd vss ulua_tg
xgf0_p g0_p out_p gain_trim0 gain_trim0_b vdd vss ulua_tg
xgf0_n g0_n out_n gain_trim0 gain_trim0_b vdd vss ulua_tg
xgp4_p g4_p vcm gain_trim4_b gain_trim4 vdd vss ulua_tg
xgp4_n g4_n vcm gain_trim4_b gain_trim4 vdd vss ulua_tg
xgp3_p g3_p vcm gain_trim3_b gain_trim3 vdd vss ulua_tg
xgp3_n g3_n vcm gain_trim3_b gain_trim3 vdd vss ulua_tg
xgp2_p g2_p vcm gain_trim2_b gain_trim2 vdd vss ulua_tg
xgp2_n g2_n vcm gain_trim2_b gain_trim2 vdd vss ulua_tg
xgp1_p g1_p vcm gain_trim1_b gain_trim1 vdd vss ulua_tg
xgp1_n g1_n vcm gain_trim1_b gain_trim1 vdd vss ulua_tg
xgp0_p g0_p vcm gain_trim0_b gain_trim0 vdd vss ulua_tg
xgp0_n g0_n vcm gain_trim0_b gain_trim0 vdd vss ulua_tg

* offset trim: a set magnitude bit joins its capacitor to the toggling bus of its side,
* which sits on one trim reference during acc_rst and on the other during acc_xfer
xoi4 offset_trim4 vss vss vdd vdd offset_trim4_b sky130_fd_sc_hd__inv_1
xoi3 offset_trim3 vss vss vdd vdd offset_trim3_b sky130_fd_sc_hd__inv_1
xoi2 offset_trim2 vss vss vdd vdd offset_trim2_b sky130_fd_sc_hd__inv_1
xoi1 offset_trim1 vss vss vdd vdd offset_trim1_b sky130_fd_sc_hd__inv_1
xoi0 offset_trim0 vss vss vdd vdd offset_trim0_b sky130_fd_sc_hd__inv_1
xsg_ap vtrim_p trim_a offset_trim4_b offset_trim4 vdd vss ulua_tg
xsg_an vtrim_n trim_a offset_trim4 offset_trim4_b vdd vss ulua_tg
xsg_bn vtrim_n trim_b offset_trim4_b offset_trim4 vdd vss ulua_tg
xsg_bp vtrim_p trim_b offset_trim4 offset_trim4_b vdd vss ulua_tg
xtg_rp trim_a bus_p acc_rst acc_rst_b vdd vss ulua_tg
xtg_xp trim_b bus_p acc_xfer acc_xfer_b vdd vss ulua_tg
xtg_rn trim_b bus_n acc_rst acc_rst_b vdd vss ulua_tg
xtg_xn trim_a bus_n acc_xfer acc_xfer_b vdd vss ulua_tg
xof3_p o3_p bus_p offset_trim3 offset_trim3_b vdd vss ulua_tg
xof3_n o3_n bus_n offset_trim3 offset_trim3_b vdd vss ulua_tg
xof2_p o2_p bus_p offset_trim2 offset_trim2_b vdd vss ulua_tg
xof2_n o2_n bus_n offset_trim2 offset_trim2_b vdd vss ulua_tg
xof1_p o1_p bus_p offset_trim1 offset_trim1_b vdd vss ulua_tg
xof1_n o1_n bus_n offset_trim1 offset_trim1_b vdd vss ulua_tg
xof0_p o0_p bus_p offset_trim0 offset_trim0_b vdd vss ulua_tg
xof0_n o0_n bus_n offset_trim0 offset_trim0_b vdd vss ulua_tg
xop3_p o3_p vcm offset_trim3_b offset_trim3 vdd vss ulua_tg
xop3_n o3_n vcm offset_trim3_b offset_trim3 vdd vss ulua_tg
xop2_p o2_p vcm offset_trim2_b offset_trim2 vdd vss ulua_tg
xop2_n o2_n vcm offset_trim2_b offset_trim2 vdd vss ulua_tg
xop1_p o1_p vcm offset_trim1_b offset_trim1 vdd vss ulua_tg
xop1_n o1_n vcm offset_trim1_b offset_trim1 vdd vss ulua_tg
xop0_p o0_p vcm offset_trim0_b offset_trim0 vdd vss ulua_tg
xop0_n o0_n vcm offset_trim0_b offset_trim0 vdd vss ulua_tg

* estimated wire loads between cells, which no layout draws yet. The array's extraction
* carries its plates, straps and buses, and the OTA's its own Miller capacitors' plates.
* Each plate bus runs from the array's edge to its tap's two switches, about 50 um of
* metal 2 at 0.1 fF/um: 5 fF.
cw_b0_p b0_p vss 5f
cw_b0_n b0_n vss 5f
cw_b1_p b1_p vss 5f
cw_b1_n b1_n vss 5f
cw_b2_p b2_p vss 5f
cw_b2_n b2_n vss 5f
cw_b3_p b3_p vss 5f
cw_b3_n b3_n vss 5f
cw_b4_p b4_p vss 5f
cw_b4_n b4_n vss 5f
cw_b5_p b5_p vss 5f
cw_b5_n b5_n vss 5f
cw_b6_p b6_p vss 5f
cw_b6_n b6_n vss 5f
cw_b7_p b7_p vss 5f
cw_b7_n b7_n vss 5f
cw_b8_p b8_p vss 5f
cw_b8_n b8_n vss 5f
cw_b9_p b9_p vss 5f
cw_b9_n b9_n vss 5f
cw_b10_p b10_p vss 5f
cw_b10_n b10_n vss 5f
cw_b11_p b11_p vss 5f
cw_b11_n b11_n vss 5f
cw_t0_p t0_p vss 5f
cw_t0_n t0_n vss 5f
cw_t1_p t1_p vss 5f
cw_t1_n t1_n vss 5f
cw_t2_p t2_p vss 5f
cw_t2_n t2_n vss 5f
cw_t3_p t3_p vss 5f
cw_t3_n t3_n vss 5f
cw_t4_p t4_p vss 5f
cw_t4_n t4_n vss 5f
cw_t5_p t5_p vss 5f
cw_t5_n t5_n vss 5f
cw_t6_p t6_p vss 5f
cw_t6_n t6_n vss 5f
cw_t7_p t7_p vss 5f
cw_t7_n t7_n vss 5f
cw_t8_p t8_p vss 5f
cw_t8_n t8_n vss 5f
cw_t9_p t9_p vss 5f
cw_t9_n t9_n vss 5f
cw_t10_p t10_p vss 5f
cw_t10_n t10_n vss 5f
cw_t11_p t11_p vss 5f
cw_t11_n t11_n vss 5f
* the summing buses from the array's north edge to the OTA's inputs and their reset gates
cw_sum_p sum_p vss 10f
cw_sum_n sum_n vss 10f
* the outputs from the OTA round the array to its feedback bus on the south edge, the CMFB,
* the gain-trim gates and the pins, about 400 um
cw_out_p out_p vss 40f
cw_out_n out_n vss 40f
* the offset-trim buses join eight gates each
cw_bus_p bus_p vss 40f
cw_bus_n bus_n vss 40f
.ends
