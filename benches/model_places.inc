* the three OTA places in their transfer phases, with the capacitances that the
* model bench measured at this corner (fF a side)
.include "$ROOT/spice/ulua_adb_amp.spice"

* accumulator at mid-code: fixed feedback, gain trims set and parked, the heaviest
* slot's dumped taps, the offset trims and the next stage
.param acc_feedback=1788 acc_trim_set=163 acc_trim_parked=153 acc_taps=2160 acc_tap_switches=6
+ acc_tap_bottom=480 acc_offset=610 acc_sum_wire=77 acc_out_wire=152
* delay blocks: flip capacitor, its bottom-plate side, added Miller capacitors and the
* taps that sample the block in its heaviest slot
.param adb1_flip=1980 adb1_flip_bottom=225 adb1_flip_switches=4 adb1_cadd=1000
+ adb1_load=2580 adb1_load_bottom=380 adb1_load_switches=4
.param adb2_flip=495 adb2_flip_bottom=61 adb2_flip_switches=2 adb2_cadd=200
+ adb2_load=122 adb2_load_bottom=65 adb2_load_switches=1
* wire estimates of the hand-written levels
.param bus_wire=10 acc_pin_wire=40 adb_out_wire=60

* the measured capacitances already carry this corner's MIM area and edge, so plain
* capacitors hold them; a kit MIM here would apply the corner a second time
.subckt model_branch a far vdd c=1000 sw=4 cnear=0 cfar=0
xs1 a t vdd 0 vdd 0 ulua_tg m={sw}
c1 t b {c*1e-15}
xs2 b far vdd 0 vdd 0 ulua_tg m={sw}
cpn t 0 {max(cnear, 1e-3)*1e-15}
cpf b 0 {max(cfar, 1e-3)*1e-15}
.ends

.subckt model_switched a far vdd c=1000 sw=1
xs1 a t vdd 0 vdd 0 ulua_tg m={sw}
c1 t far {c*1e-15}
.ends

vdd vdd 0 {vdd}

* CMFB in phase 2, reset released
vph1 ph1 0 0
vph1b ph1_b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2_b 0 0
vrst rst 0 0
vrstb rst_b 0 {vdd}

* accumulator
iba vdd ira 10u
xba ira vbpa vbna cmrefa vcma vcmpa vcmia vtpa vtna vdd 0 ulua_bias
xoa bap ban oap oan o1ap o1an cab vbpa vbna vdd 0 ulua_ota
cfap aap oan {acc_feedback*1e-15}
cfan aan oap {acc_feedback*1e-15}
xgap oan aap vdd model_switched c={acc_trim_set} sw=1
xgan oap aan vdd model_switched c={acc_trim_set} sw=1
xpap aap vcma vdd model_switched c={acc_trim_parked} sw=1
xpan aan vcma vdd model_switched c={acc_trim_parked} sw=1
xtap aap vcma vdd model_branch c={acc_taps} sw={acc_tap_switches} cfar={acc_tap_bottom}
xtan aan vcma vdd model_branch c={acc_taps} sw={acc_tap_switches} cfar={acc_tap_bottom}
cwap aap 0 {(acc_sum_wire+bus_wire)*1e-15}
cwan aan 0 {(acc_sum_wire+bus_wire)*1e-15}
cwop oap 0 {(acc_out_wire+acc_pin_wire)*1e-15}
cwon oan 0 {(acc_out_wire+acc_pin_wire)*1e-15}
xnop oap hold_p vdd 0 vdd 0 ulua_tg m=2
xnon oan hold_n vdd 0 vdd 0 ulua_tg m=2
xncp hold_p 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xncn hold_n 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xca oap oan caa vcma cmrefa ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ulua_cmfb

* offset trims: the four bits of a side lumped, their plate parked on vcm or, when
* acc_offset_set is 1, joined to the side's bus, which acc_xfer puts on the opposite trim
* reference (sign bit clear)
.param acc_offset_set=0
vtset tset 0 {vdd*acc_offset_set}
vtsetb tset_b 0 {vdd*(1-acc_offset_set)}
coap aap otp {acc_offset*1e-15}
coan aan otn {acc_offset*1e-15}
xpkp otp vcma tset_b tset vdd 0 ulua_tg m=4
xpkn otn vcma tset_b tset vdd 0 ulua_tg m=4
xstp otp busp tset tset_b vdd 0 ulua_tg m=4
xstn otn busn tset tset_b vdd 0 ulua_tg m=4
cwbp busp 0 40f
cwbn busn 0 40f
xsap vtpa tra vdd 0 vdd 0 ulua_tg
xsan vtna tra 0 vdd vdd 0 ulua_tg
xsbn vtna trb vdd 0 vdd 0 ulua_tg
xsbp vtpa trb 0 vdd vdd 0 ulua_tg
xbrp tra busp 0 vdd vdd 0 ulua_tg
xbxp trb busp vdd 0 vdd 0 ulua_tg
xbrn trb busn 0 vdd vdd 0 ulua_tg
xbxn tra busn vdd 0 vdd 0 ulua_tg

* first delay block
ib1 vdd ir1 10u
xb1 ir1 vbp1 vbn1 cmref1 vcm1 vcmp1 vcmi1 vtp1 vtn1 vdd 0 ulua_bias
xo1 b1p b1n o1p o1n c1b vbp1 vbn1 vdd 0 ulua_adb_amp cadd={adb1_cadd}
xf1p o1n a1p vdd model_branch c={adb1_flip} sw={adb1_flip_switches} cnear={adb1_flip_bottom} cfar=5
xf1n o1p a1n vdd model_branch c={adb1_flip} sw={adb1_flip_switches} cnear={adb1_flip_bottom} cfar=5
cw1p a1p 0 {bus_wire*1e-15}
cw1n a1n 0 {bus_wire*1e-15}
cwo1p o1p 0 {adb_out_wire*1e-15}
cwo1n o1n 0 {adb_out_wire*1e-15}
xl1p o1p vcmi1 vdd model_branch c={adb1_load} sw={adb1_load_switches} cnear={adb1_load_bottom}
xl1n o1n vcmi1 vdd model_branch c={adb1_load} sw={adb1_load_switches} cnear={adb1_load_bottom}
xc1 o1p o1n c1a vcm1 cmref1 ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ulua_cmfb

* second delay block
ib2 vdd ir2 10u
xb2 ir2 vbp2 vbn2 cmref2 vcm2 vcmp2 vcmi2 vtp2 vtn2 vdd 0 ulua_bias
xo2 b2p b2n o2p o2n c2b vbp2 vbn2 vdd 0 ulua_adb_amp cadd={adb2_cadd}
xf2p o2n a2p vdd model_branch c={adb2_flip} sw={adb2_flip_switches} cnear={adb2_flip_bottom} cfar=5
xf2n o2p a2n vdd model_branch c={adb2_flip} sw={adb2_flip_switches} cnear={adb2_flip_bottom} cfar=5
cw2p a2p 0 {bus_wire*1e-15}
cw2n a2n 0 {bus_wire*1e-15}
cwo2p o2p 0 {adb_out_wire*1e-15}
cwo2n o2n 0 {adb_out_wire*1e-15}
xl2p o2p vcmi2 vdd model_branch c={adb2_load} sw={adb2_load_switches} cnear={adb2_load_bottom}
xl2n o2n vcmi2 vdd model_branch c={adb2_load} sw={adb2_load_switches} cnear={adb2_load_bottom}
xc2 o2p o2n c2a vcm2 cmref2 ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ulua_cmfb

* operating point: the summing nodes and cmc hold charge alone, so inductors
* stand in for the reset at DC and are open over the whole sweep
.param l_dc=1e9
bsap saap 0 v=v(vcmia)+0.5*(v(oan)-v(oap))
bsan saan 0 v=v(vcmia)+0.5*(v(oap)-v(oan))
bsac saac 0 v=v(cmrefa)+0.5*(v(oap)+v(oan))-v(vcma)
lsap saap aap {l_dc}
lsan saan aan {l_dc}
lsac saac caa {l_dc}
bs1p sa1p 0 v=v(vcmi1)+0.5*(v(o1n)-v(o1p))
bs1n sa1n 0 v=v(vcmi1)+0.5*(v(o1p)-v(o1n))
bs1c sa1c 0 v=v(cmref1)+0.5*(v(o1p)+v(o1n))-v(vcm1)
ls1p sa1p a1p {l_dc}
ls1n sa1n a1n {l_dc}
ls1c sa1c c1a {l_dc}
bs2p sa2p 0 v=v(vcmi2)+0.5*(v(o2n)-v(o2p))
bs2n sa2n 0 v=v(vcmi2)+0.5*(v(o2p)-v(o2n))
bs2c sa2c 0 v=v(cmref2)+0.5*(v(o2p)+v(o2n))-v(vcm2)
ls2p sa2p a2p {l_dc}
ls2n sa2n a2n {l_dc}
ls2c sa2c c2a {l_dc}
