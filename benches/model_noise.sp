* ulua-fourfold model: output noise of each OTA place in its transfer phase
.include "$ROOT/benches/model_places.inc"

* the loops closed; each join is the input that .noise refers to
vjap bap aap dc 0 ac 1
vjan ban aan 0
vj1p b1p a1p dc 0 ac 1
vj1n b1n a1n 0
vj2p b2p a2p dc 0 ac 1
vj2n b2n a2n 0
vjac cab caa 0
vj1c c1b c1a 0
vj2c c2b c2a 0

* differential output noise integrated far past every loop's bandwidth, because the
* sampled output folds all of it into 0 to 1 MHz. Each run writes every generator's
* share, so the bench can tell the blocks apart.
.control
set filetype=ascii
noise v(oap,oan) vjap dec 20 10 10g 1
let noise_acc_v = onoise_total
print noise_acc_v
write model_noise_acc.raw
noise v(o1p,o1n) vj1p dec 20 10 10g 1
let noise_adb1_v = onoise_total
print noise_adb1_v
write model_noise_adb1.raw
noise v(o2p,o2n) vj2p dec 20 10 10g 1
let noise_adb2_v = onoise_total
print noise_adb2_v
write model_noise_adb2.raw

* the references that the taps sample, as the accumulator's bias cell drives them
noise v(vcma) vjap dec 20 10 10g
let noise_vcm_v = onoise_total
print noise_vcm_v
noise v(vcmia) vjap dec 20 10 10g
let noise_vcmi_v = onoise_total
print noise_vcmi_v
.endc

.end
