* a made-up cell in Magic's form: two fingers and a reversed one, a dummy, a unit and a
* dummy unit of a MIM array, and wiring
.subckt cell a b g top vdd
X0 a g b vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=0.58 ps=4.29 w=4 l=1
X1 a g b vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=0.58 ps=4.29 w=4 l=1
X2 b g a vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.29 w=4 l=1
X3 b vdd b vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0 ps=0 w=4 l=1
X4 top a sky130_fd_pr__cap_mim_m3_1 l=4.32 w=4.32
X5 plate plate sky130_fd_pr__cap_mim_m3_1 l=4.32 w=4.32
Cw0 plate top 2e-15
Cw1 plate a 3e-15
Cw2 a untied_substrate 1.0e-15
Cw3 untied_substrate a 0.5e-15
Cw4 g b 4e-17
Cw5 a b 1.0f
Rfloat0 untied_substrate 0 1e15
.ends cell
