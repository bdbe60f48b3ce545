v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
L 7 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=outp dir=in}
T {outp} -55 -126 0 0 0.15 0.15 {}
L 7 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=outn dir=in}
T {outn} -55 -106 0 0 0.15 0.15 {}
L 7 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=cmc dir=out}
T {cmc} -55 -86 0 0 0.15 0.15 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vcm dir=in}
T {vcm} -55 -66 0 0 0.15 0.15 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=cmref dir=in}
T {cmref} -55 -46 0 0 0.15 0.15 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ph1 dir=in}
T {ph1} -55 -26 0 0 0.15 0.15 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ph1_b dir=in}
T {ph1_b} -55 -6 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ph2 dir=in}
T {ph2} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ph2_b dir=in}
T {ph2_b} -55 34 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rst dir=in}
T {rst} -55 54 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rst_b dir=in}
T {rst_b} -55 74 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vdd dir=inout}
T {vdd} -55 94 0 0 0.15 0.15 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
T {vss} -55 114 0 0 0.15 0.15 {}
T {@symname} -50 145 0 0 0.2 0.2 {}
T {@name} -50 -165 0 0 0.2 0.2 {}
