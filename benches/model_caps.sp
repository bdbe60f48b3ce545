* ulua-fourfold model: capacitances of the accumulator array and both delay blocks
.include "$ROOT/spice/ulua_adb_amp.spice"
.include "$ROOT/spice/ulua_adb.spice"

* delay block sizes as the core instantiates them
.param adb1_wc=22.21 adb1_nc=2 adb1_ms=4 adb1_mf=4 adb1_cadd=1000
.param adb2_wc=15.66 adb2_nc=1 adb2_ms=1 adb2_mf=2 adb2_cadd=200

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp vbn cmref vcm vcm_pin vcmi vtrim_p vtrim_n vdd 0 ulua_bias

* every array port on its own source, so each AC run reads one column of the
* capacitance matrix from the currents into the others
xarray t0_p b0_p t1_p b1_p t2_p b2_p t3_p b3_p t4_p b4_p t5_p b5_p
+ t6_p b6_p t7_p b7_p t8_p b8_p t9_p b9_p t10_p b10_p t11_p b11_p
+ t0_n b0_n t1_n b1_n t2_n b2_n t3_n b3_n t4_n b4_n t5_n b5_n
+ t6_n b6_n t7_n b7_n t8_n b8_n t9_n b9_n t10_n b10_n t11_n b11_n
+ sum_p sum_n out_p out_n g0_p g1_p g2_p g3_p g4_p g0_n g1_n g2_n g3_n g4_n
+ o0_p o1_p o2_p o3_p o0_n o1_n o2_n o3_n ulua_acc_array
vtp0 t0_p 0 dc 0 ac 0
vtp1 t1_p 0 dc 0 ac 0
vtp2 t2_p 0 dc 0 ac 0
vtp3 t3_p 0 dc 0 ac 0
vtp4 t4_p 0 dc 0 ac 0
vtp5 t5_p 0 dc 0 ac 0
vtp6 t6_p 0 dc 0 ac 0
vtp7 t7_p 0 dc 0 ac 0
vtp8 t8_p 0 dc 0 ac 0
vtp9 t9_p 0 dc 0 ac 0
vtp10 t10_p 0 dc 0 ac 0
vtp11 t11_p 0 dc 0 ac 0
vtn0 t0_n 0 dc 0 ac 0
vtn1 t1_n 0 dc 0 ac 0
vtn2 t2_n 0 dc 0 ac 0
vtn3 t3_n 0 dc 0 ac 0
vtn4 t4_n 0 dc 0 ac 0
vtn5 t5_n 0 dc 0 ac 0
vtn6 t6_n 0 dc 0 ac 0
vtn7 t7_n 0 dc 0 ac 0
vtn8 t8_n 0 dc 0 ac 0
vtn9 t9_n 0 dc 0 ac 0
vtn10 t10_n 0 dc 0 ac 0
vtn11 t11_n 0 dc 0 ac 0
vbp0 b0_p 0 dc 0 ac 0
vbp1 b1_p 0 dc 0 ac 0
vbp2 b2_p 0 dc 0 ac 0
vbp3 b3_p 0 dc 0 ac 0
vbp4 b4_p 0 dc 0 ac 0
vbp5 b5_p 0 dc 0 ac 0
vbp6 b6_p 0 dc 0 ac 0
vbp7 b7_p 0 dc 0 ac 0
vbp8 b8_p 0 dc 0 ac 0
vbp9 b9_p 0 dc 0 ac 0
vbp10 b10_p 0 dc 0 ac 0
vbp11 b11_p 0 dc 0 ac 0
vbn0 b0_n 0 dc 0 ac 0
vbn1 b1_n 0 dc 0 ac 0
vbn2 b2_n 0 dc 0 ac 0
vbn3 b3_n 0 dc 0 ac 0
vbn4 b4_n 0 dc 0 ac 0
vbn5 b5_n 0 dc 0 ac 0
vbn6 b6_n 0 dc 0 ac 0
vbn7 b7_n 0 dc 0 ac 0
vbn8 b8_n 0 dc 0 ac 0
vbn9 b9_n 0 dc 0 ac 0
vbn10 b10_n 0 dc 0 ac 0
vbn11 b11_n 0 dc 0 ac 0
vsp sum_p 0 dc 0 ac 0
vsn sum_n 0 dc 0 ac 0
vfp out_p 0 dc 0 ac 0
vfn out_n 0 dc 0 ac 0
vgp0 g0_p 0 dc 0 ac 0
vgp1 g1_p 0 dc 0 ac 0
vgp2 g2_p 0 dc 0 ac 0
vgp3 g3_p 0 dc 0 ac 0
vgp4 g4_p 0 dc 0 ac 0
vgn0 g0_n 0 dc 0 ac 0
vgn1 g1_n 0 dc 0 ac 0
vgn2 g2_n 0 dc 0 ac 0
vgn3 g3_n 0 dc 0 ac 0
vgn4 g4_n 0 dc 0 ac 0
vop0 o0_p 0 dc 0 ac 0
vop1 o1_p 0 dc 0 ac 0
vop2 o2_p 0 dc 0 ac 0
vop3 o3_p 0 dc 0 ac 0
von0 o0_n 0 dc 0 ac 0
von1 o1_n 0 dc 0 ac 0
von2 o2_n 0 dc 0 ac 0
von3 o3_n 0 dc 0 ac 0

* delay blocks sampling on capacitor a (bottom plate from in_p, top plate to vcmi),
* OTA and CMFB in reset; the top-plate current through the meter is the capacitor's
vhi hi 0 {vdd}
vlo lo 0 0
vi1p i1p vcm dc 0 ac 1
vi1n i1n vcm dc 0 ac 0
vm1 vcmi m1 0
xadb1 i1p i1n a1p a1n
+ hi lo hi lo lo hi lo hi lo hi lo hi lo hi lo hi
+ hi lo lo hi hi lo
+ vbp vbn cmref vcm m1 vdd 0 ulua_adb
+ wc={adb1_wc} nc={adb1_nc} ms={adb1_ms} mf={adb1_mf} cadd={adb1_cadd}
vi2p i2p vcm dc 0 ac 1
vi2n i2n vcm dc 0 ac 0
vm2 vcmi m2 0
xadb2 i2p i2n a2p a2n
+ hi lo hi lo lo hi lo hi lo hi lo hi lo hi lo hi
+ hi lo lo hi hi lo
+ vbp vbn cmref vcm m2 vdd 0 ulua_adb
+ wc={adb2_wc} nc={adb2_nc} ms={adb2_ms} mf={adb2_mf} cadd={adb2_cadd}

* a CMFB in each phase with its outputs held and cmc driven: the switched capacitor is
* the capacitance from cmc to an output in phase 2 less that in phase 1
vq0 q0 0 {vdd/2}
vq1 q1 0 dc {vdd/2} ac 1
vw1p w1p 0 {vdd/2}
vw1n w1n 0 {vdd/2}
xcm1 w1p w1n q1 q0 q0 hi lo lo hi lo hi vdd 0 ulua_cmfb
vq2 q2 0 dc {vdd/2} ac 1
vw2p w2p 0 {vdd/2}
vw2n w2n 0 {vdd/2}
xcm2 w2p w2n q2 q0 q0 lo hi hi lo lo hi vdd 0 ulua_cmfb

.control
let w = 2*pi*100e3

* taps, the bottom plate driven
foreach i 0 1 2 3 4 5 6 7 8 9 10 11
  alter vbp$i acmag = 1
  ac lin 1 100k 100k
  let c_tap_p$i = imag(i(vtp$i))/w
  let c_bottom_p$i = -imag(i(vbp$i))/w-c_tap_p$i
  print c_tap_p$i c_bottom_p$i
  alter vbp$i acmag = 0
  alter vbn$i acmag = 1
  ac lin 1 100k 100k
  let c_tap_n$i = imag(i(vtn$i))/w
  let c_bottom_n$i = -imag(i(vbn$i))/w-c_tap_n$i
  print c_tap_n$i c_bottom_n$i
  alter vbn$i acmag = 0
end

* summing nodes: feedback, gain-trim and offset-trim capacitors and the node's total
foreach side p n
  alter vs$side acmag = 1
  ac lin 1 100k 100k
  let c_feedback_$side = imag(i(vf$side))/w
  let c_sum_total_$side = -imag(i(vs$side))/w
  print c_feedback_$side c_sum_total_$side
  foreach k 0 1 2 3 4
    let c_gain_trim_$side$k = imag(i(vg$side$k))/w
    print c_gain_trim_$side$k
  end
  foreach k 0 1 2 3
    let c_offset_trim_$side$k = imag(i(vo$side$k))/w
    print c_offset_trim_$side$k
  end
  alter vs$side acmag = 0
  alter vf$side acmag = 1
  ac lin 1 100k 100k
  let c_out_total_$side = -imag(i(vf$side))/w
  print c_out_total_$side
  alter vf$side acmag = 0
end

* delay blocks
let c_adb1 = -imag(i(vm1))/w
let c_adb1_in = -imag(i(vi1p))/w
let c_adb2 = -imag(i(vm2))/w
let c_adb2_in = -imag(i(vi2p))/w
print c_adb1 c_adb1_in c_adb2 c_adb2_in

* CMFB
let c_cmfb = (imag(i(vw2p))-imag(i(vw1p)))/w
print c_cmfb
.endc

.end
