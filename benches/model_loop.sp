* ulua-fourfold model: loop gain of each OTA place with its measured load
.include "$ROOT/benches/model_places.inc"

* loop breaks at the OTA input gates, as in ota_ac.sp
vjap bap aap dc 0 ac 0.5
vjan ban aan dc 0 ac 0.5 180
ijap 0 bap dc 0 ac 0
ijan 0 ban dc 0 ac 0 180
vj1p b1p a1p dc 0 ac 0.5
vj1n b1n a1n dc 0 ac 0.5 180
ij1p 0 b1p dc 0 ac 0
ij1n 0 b1n dc 0 ac 0 180
vj2p b2p a2p dc 0 ac 0.5
vj2n b2n a2n dc 0 ac 0.5 180
ij2p 0 b2p dc 0 ac 0
ij2n 0 b2n dc 0 ac 0 180
vjac cab caa 0
vj1c c1b c1a 0
vj2c c2b c2a 0

.control
op
let trim_reference_v = v(vtpa)-v(vtna)
print trim_reference_v

* voltage injection
ac dec 40 100 2g
set run1 = $curplot
* current injection
alter @vjap[acmag]=0
alter @vjan[acmag]=0
alter @vj1p[acmag]=0
alter @vj1n[acmag]=0
alter @vj2p[acmag]=0
alter @vj2n[acmag]=0
alter @ijap[acmag]=0.5
alter @ijan[acmag]=0.5
alter @ij1p[acmag]=0.5
alter @ij1n[acmag]=0.5
alter @ij2p[acmag]=0.5
alter @ij2n[acmag]=0.5
ac dec 40 100 2g

* Middlebrook's double injection on the differential halves
let tv_acc = -({$run1}.v(aap)-{$run1}.v(aan))/({$run1}.v(bap)-{$run1}.v(ban))
let ti_acc = (i(vjap)-i(vjan))/(1-(i(vjap)-i(vjan)))
let t_acc = (tv_acc*ti_acc-1)/(tv_acc+ti_acc+2)
let a_acc = mag(({$run1}.v(oap)-{$run1}.v(oan))/({$run1}.v(bap)-{$run1}.v(ban)))
let tv_adb1 = -({$run1}.v(a1p)-{$run1}.v(a1n))/({$run1}.v(b1p)-{$run1}.v(b1n))
let ti_adb1 = (i(vj1p)-i(vj1n))/(1-(i(vj1p)-i(vj1n)))
let t_adb1 = (tv_adb1*ti_adb1-1)/(tv_adb1+ti_adb1+2)
let a_adb1 = mag(({$run1}.v(o1p)-{$run1}.v(o1n))/({$run1}.v(b1p)-{$run1}.v(b1n)))
let tv_adb2 = -({$run1}.v(a2p)-{$run1}.v(a2n))/({$run1}.v(b2p)-{$run1}.v(b2n))
let ti_adb2 = (i(vj2p)-i(vj2n))/(1-(i(vj2p)-i(vj2n)))
let t_adb2 = (tv_adb2*ti_adb2-1)/(tv_adb2+ti_adb2+2)
let a_adb2 = mag(({$run1}.v(o2p)-{$run1}.v(o2n))/({$run1}.v(b2p)-{$run1}.v(b2n)))

* DC gain, loop gain and crossover of each place
foreach place acc adb1 adb2
  let mag_$place = mag(t_$place)
  let phd_$place = 180/pi*cph(t_$place)
  let phase_low = phd_$place
  if abs(phase_low[0]) > 30
    echo error: the $place loop is not negative feedback at 100 Hz
  end
  let gain_low = a_$place
  let loop_low = mag_$place
  let gain_$place = gain_low[0]
  let loop_gain_$place = loop_low[0]
  meas ac crossover_$place when mag_$place=1 fall=1
  meas ac phase_$place find phd_$place at=crossover_$place
  let margin_$place = 180+phase_$place
  print gain_$place loop_gain_$place crossover_$place margin_$place
end
.endc

.end
