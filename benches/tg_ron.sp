* ulua_tg on-resistance over the signal range
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
va a 0 0.9
vx b a 1m
x1 a b en en_b vdd 0 ulua_tg
.control
dc va 0.4 1.4 0.05
let r = 1m/abs(i(vx))
meas dc ron_max_ohm max r
meas dc ron_min_ohm min r
print ron_max_ohm ron_min_ohm
.endc
.end
