* ulua-fourfold OTA loop gain in the accumulator and both delay blocks
.include "$ROOT/spice/ulua_adb_amp.spice"

* capacitances in fF
.param adb1=1000 adb2=200
.param cf_acc=1920 ctap=2160 coff=600 cgt=280 cnext=1000
.param cf_adb1=2000 cf_adb2=500 cwire=100
.param load1=1400 load2=640 load3=500 load_adb2=120
.param l_dc=1e9

* a capacitor behind two closed switches, with its bottom-plate estimate
* near the first terminal (near=1) or the far one (near=0)
.subckt ulua_bench_branch a far vdd c=1000 sw=4 near=1
xs1 a t vdd 0 vdd 0 ulua_tg m={sw}
xc t b sky130_fd_pr__cap_mim_m3_1 w={sqrt(c/2)-0.15} l={sqrt(c/2)-0.15} mf=1 m=1
xs2 b far vdd 0 vdd 0 ulua_tg m={sw}
cbt t 0 {near*0.05*c*1e-15}
cbb b 0 {(1-near)*0.05*c*1e-15}
.ends

vdd vdd 0 {vdd}

* CMFB in phase 2, reset released
vph1 ph1 0 0
vph1b ph1_b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2_b 0 0
vrst rst 0 0
vrstb rst_b 0 {vdd}

* accumulator transfer: feedback, dumped taps, offset and idle gain trims, next stage
iba vdd ira 10u
xba ira vbpa vbna cmrefa vcma vcmpa vcmia vtpa vtna vdd 0 ulua_bias
xoa bap ban oap oan o1ap o1an cab vbpa vbna vdd 0 ulua_ota
xfap oan aap vdd ulua_bench_branch c={cf_acc} sw=4 near=1
xfan oap aan vdd ulua_bench_branch c={cf_acc} sw=4 near=1
xtap aap vcma vdd ulua_bench_branch c={ctap} sw=4 near=0
xtan aan vcma vdd ulua_bench_branch c={ctap} sw=4 near=0
xoap aap vtna vdd ulua_bench_branch c={coff} sw=1 near=0
xoan aan vtna vdd ulua_bench_branch c={coff} sw=1 near=0
xgap aap vcma vdd ulua_bench_branch c={cgt} sw=1 near=0
xgan aan vcma vdd ulua_bench_branch c={cgt} sw=1 near=0
cwap aap 0 {cwire*1e-15}
cwan aan 0 {cwire*1e-15}
xnap oap vcma vdd ulua_bench_branch c={cnext} sw=4 near=1
xnan oan vcma vdd ulua_bench_branch c={cnext} sw=4 near=1
xca oap oan caa vcma cmrefa ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ulua_cmfb

* first delay block in its heaviest slot
ib1 vdd ir1 10u
xb1 ir1 vbp1 vbn1 cmref1 vcm1 vcmp1 vcmi1 vtp1 vtn1 vdd 0 ulua_bias
xo1 b1p b1n o1p o1n c1b vbp1 vbn1 vdd 0 ulua_adb_amp cadd={adb1}
xf1p o1n a1p vdd ulua_bench_branch c={cf_adb1} sw=4 near=1
xf1n o1p a1n vdd ulua_bench_branch c={cf_adb1} sw=4 near=1
cw1p a1p 0 {cwire*1e-15}
cw1n a1n 0 {cwire*1e-15}
xl1p o1p vcmi1 vdd ulua_bench_branch c={load1} sw=4 near=1
xl1n o1n vcmi1 vdd ulua_bench_branch c={load1} sw=4 near=1
xl2p o1p vcmi1 vdd ulua_bench_branch c={load2} sw=4 near=1
xl2n o1n vcmi1 vdd ulua_bench_branch c={load2} sw=4 near=1
xl3p o1p vcmi1 vdd ulua_bench_branch c={load3} sw=4 near=1
xl3n o1n vcmi1 vdd ulua_bench_branch c={load3} sw=4 near=1
xc1 o1p o1n c1a vcm1 cmref1 ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ulua_cmfb

* second delay block
ib2 vdd ir2 10u
xb2 ir2 vbp2 vbn2 cmref2 vcm2 vcmp2 vcmi2 vtp2 vtn2 vdd 0 ulua_bias
xo2 b2p b2n o2p o2n c2b vbp2 vbn2 vdd 0 ulua_adb_amp cadd={adb2}
xf2p o2n a2p vdd ulua_bench_branch c={cf_adb2} sw=4 near=1
xf2n o2p a2n vdd ulua_bench_branch c={cf_adb2} sw=4 near=1
cw2p a2p 0 {cwire*1e-15}
cw2n a2n 0 {cwire*1e-15}
xl4p o2p vcmi2 vdd ulua_bench_branch c={load_adb2} sw=4 near=1
xl4n o2n vcmi2 vdd ulua_bench_branch c={load_adb2} sw=4 near=1
xc2 o2p o2n c2a vcm2 cmref2 ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ulua_cmfb

* loop breaks at the OTA input gates, where every path through the switches and
* capacitors crosses, and at cmc between the CMFB and the OTA (CMFB in phase 2,
* its heaviest coupling); the OTA's own Miller and gate-drain paths stay inside
vjap bap aap dc 0 ac 0.5
vjan ban aan dc 0 ac 0.5 180
ijap 0 bap dc 0 ac 0
ijan 0 ban dc 0 ac 0 180
vjac cab caa dc 0 ac 1
ijac 0 cab dc 0 ac 0
vj1p b1p a1p dc 0 ac 0.5
vj1n b1n a1n dc 0 ac 0.5 180
ij1p 0 b1p dc 0 ac 0
ij1n 0 b1n dc 0 ac 0 180
vj1c c1b c1a dc 0 ac 1
ij1c 0 c1b dc 0 ac 0
vj2p b2p a2p dc 0 ac 0.5
vj2n b2n a2n dc 0 ac 0.5 180
ij2p 0 b2p dc 0 ac 0
ij2n 0 b2n dc 0 ac 0 180
vj2c c2b c2a dc 0 ac 1
ij2c 0 c2b dc 0 ac 0

* operating point: the summing nodes and cmc hold charge alone, so inductors
* stand in for the reset at DC and are open over the whole sweep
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

.control
* voltage injection
ac dec 40 100 2g
set run1 = $curplot
* current injection
alter @vjap[acmag]=0
alter @vjan[acmag]=0
alter @vjac[acmag]=0
alter @vj1p[acmag]=0
alter @vj1n[acmag]=0
alter @vj1c[acmag]=0
alter @vj2p[acmag]=0
alter @vj2n[acmag]=0
alter @vj2c[acmag]=0
alter @ijap[acmag]=0.5
alter @ijan[acmag]=0.5
alter @ijac[acmag]=1
alter @ij1p[acmag]=0.5
alter @ij1n[acmag]=0.5
alter @ij1c[acmag]=1
alter @ij2p[acmag]=0.5
alter @ij2n[acmag]=0.5
alter @ij2c[acmag]=1
ac dec 40 100 2g

* Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), exact for a
* single loop with loading in both directions. The differential break uses the
* differences of the two halves; the halves are symmetric, so the differential
* mode is one loop that the common-mode injection at cmc does not enter.
let tv_acc = -({$run1}.v(aap)-{$run1}.v(aan))/({$run1}.v(bap)-{$run1}.v(ban))
let ti_acc = (i(vjap)-i(vjan))/(1-(i(vjap)-i(vjan)))
let t_acc = (tv_acc*ti_acc-1)/(tv_acc+ti_acc+2)
let tv_adb1 = -({$run1}.v(a1p)-{$run1}.v(a1n))/({$run1}.v(b1p)-{$run1}.v(b1n))
let ti_adb1 = (i(vj1p)-i(vj1n))/(1-(i(vj1p)-i(vj1n)))
let t_adb1 = (tv_adb1*ti_adb1-1)/(tv_adb1+ti_adb1+2)
let tv_adb2 = -({$run1}.v(a2p)-{$run1}.v(a2n))/({$run1}.v(b2p)-{$run1}.v(b2n))
let ti_adb2 = (i(vj2p)-i(vj2n))/(1-(i(vj2p)-i(vj2n)))
let t_adb2 = (tv_adb2*ti_adb2-1)/(tv_adb2+ti_adb2+2)
let tv_cma = -{$run1}.v(caa)/{$run1}.v(cab)
let ti_cma = i(vjac)/(1-i(vjac))
let t_cma = (tv_cma*ti_cma-1)/(tv_cma+ti_cma+2)
let tv_cm1 = -{$run1}.v(c1a)/{$run1}.v(c1b)
let ti_cm1 = i(vj1c)/(1-i(vj1c))
let t_cm1 = (tv_cm1*ti_cm1-1)/(tv_cm1+ti_cm1+2)
let tv_cm2 = -{$run1}.v(c2a)/{$run1}.v(c2b)
let ti_cm2 = i(vj2c)/(1-i(vj2c))
let t_cm2 = (tv_cm2*ti_cm2-1)/(tv_cm2+ti_cm2+2)

* OTA gain with its loads, from the voltage injection
let a_acc = mag(({$run1}.v(oap)-{$run1}.v(oan))/({$run1}.v(bap)-{$run1}.v(ban)))
let a_adb1 = mag(({$run1}.v(o1p)-{$run1}.v(o1n))/({$run1}.v(b1p)-{$run1}.v(b1n)))
let a_adb2 = mag(({$run1}.v(o2p)-{$run1}.v(o2n))/({$run1}.v(b2p)-{$run1}.v(b2n)))
let dc_gain_db = db(min(a_acc[0],min(a_adb1[0],a_adb2[0])))

* crossover and phase margin of each loop
let failed = 0
foreach loop acc adb1 adb2 cma cm1 cm2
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
  let pm_$loop = 180+ph_$loop
end

if failed = 0
  let pm_acc_deg = pm_acc
  let pm_adb1_deg = pm_adb1
  let pm_adb2_deg = pm_adb2
  let ugf_acc_mhz = ugf_acc/1e6
  let ugf_adb1_mhz = ugf_adb1/1e6
  let ugf_adb2_mhz = ugf_adb2/1e6
  let pm_cm_deg = pm_cma
  let ugf_cm_mhz = ugf_cma/1e6
  if pm_cm1 < pm_cm_deg
    let pm_cm_deg = pm_cm1
    let ugf_cm_mhz = ugf_cm1/1e6
  end
  if pm_cm2 < pm_cm_deg
    let pm_cm_deg = pm_cm2
    let ugf_cm_mhz = ugf_cm2/1e6
  end
  print pm_adb1_deg pm_adb2_deg pm_acc_deg pm_cm_deg
  print ugf_adb1_mhz ugf_adb2_mhz ugf_acc_mhz ugf_cm_mhz
  print dc_gain_db
end
.endc

.end
