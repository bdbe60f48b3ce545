v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -110 {}
L 7 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=iref dir=in}
T {iref} -55 -96 0 0 0.15 0.15 {}
L 7 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vbp dir=out}
T {vbp} -55 -76 0 0 0.15 0.15 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vbn dir=out}
T {vbn} -55 -56 0 0 0.15 0.15 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=cmref dir=out}
T {cmref} -55 -36 0 0 0.15 0.15 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vcm dir=out}
T {vcm} -55 -16 0 0 0.15 0.15 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vcm_pin dir=out}
T {vcm_pin} -55 4 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vcmi dir=out}
T {vcmi} -55 24 0 0 0.15 0.15 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vtrim_p dir=out}
T {vtrim_p} -55 44 0 0 0.15 0.15 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vtrim_n dir=out}
T {vtrim_n} -55 64 0 0 0.15 0.15 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vdd dir=inout}
T {vdd} -55 84 0 0 0.15 0.15 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vss dir=inout}
T {vss} -55 104 0 0 0.15 0.15 {}
T {@symname} -50 135 0 0 0.2 0.2 {}
T {@name} -50 -135 0 0 0.2 0.2 {}
