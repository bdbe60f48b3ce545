v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=o1p}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=o1n}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=cmc}
C {devices/ipin.sym} -300 -190 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -300 -160 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p11 lab=vss}
T {two-stage Miller OTA: low-Vt PMOS pair, NMOS loads biased from the first-stage common mode through R1 and R2 (C3 and C4 across them), NMOS second stage, PMOS loads on cmc. o1p feeds the stage that drives outp. vbn is not used here.} 0 -60 0 0 0.3 0.3 {}
T {W=72 L=2 (6 fingers): 30 uA tail, 3 times the bias diode; L=2 keeps the common-mode path through the input pair below unity gain in the delay blocks} 60 305 0 0 0.2 0.2 {}
T {W=512 L=1: 512 um2 holds the pair's offset near 0.7 mV sigma; W/L 512 gives gm/Id 17.6 at 15 uA, which shrinks the loads' share} 960 305 0 0 0.2 0.2 {}
T {same as M1, own instance for mismatch} 1860 305 0 0 0.2 0.2 {}
T {W=16 L=4 low-Vt: 15 uA; 64 um2 holds the loads' share of the offset near 0.6 mV, and W/L 4 keeps the 0.6 V drain that leaves the pair saturated at vcmi-0.1 V} 60 565 0 0 0.2 0.2 {}
T {same as M3} 960 565 0 0 0.2 0.2 {}
T {L=150 (0.15 MOhm): senses the first-stage common mode; a longer resistor with the loads' 0.35 pF gates leaves the common-mode loops too little margin} 1840 560 0 0 0.2 0.2 {}
T {same as R1} 40 820 0 0 0.2 0.2 {}
T {W=28 L=1: 57 to 68 uA over the corners, because the L=4 loads need about 45 mV less Vgs than an L=1 device; gm 0.9 mS for the output pole} 60 1085 0 0 0.2 0.2 {}
T {same as M5} 960 1085 0 0 0.2 0.2 {}
T {W=72 L=1: 57 to 68 uA from cmc; L=1 for 0.5M output resistance} 1860 1085 0 0 0.2 0.2 {}
T {same as M7} 60 1345 0 0 0.2 0.2 {}
T {L=3 (about 3.7 kOhm): nulling resistor, zero in the left half plane} 40 1600 0 0 0.2 0.2 {}
T {same as R3} 940 1600 0 0 0.2 0.2 {}
T {1.5 pF: 6 MHz crossover in the accumulator at ss 125 C, and its share of the noise budget} 1840 1600 0 0 0.2 0.2 {}
T {same as C1} 40 1860 0 0 0.2 0.2 {}
T {100 fF across R1: phase lead in the first stage's own common-mode loop} 940 1860 0 0 0.2 0.2 {}
T {same as C3} 1840 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M0
W=72
L=2
nf=6
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 290 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 260 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 260 0 0 {name=M1
W=512
L=1
nf=64
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 230 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 880 260 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 920 290 0 1 {name=l7 lab=o1p}
C {devices/lab_pin.sym} 920 260 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 260 0 0 {name=M2
W=512
L=1
nf=64
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l11 lab=o1n}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M3
W=16
L=4
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 1 {name=l13 lab=o1p}
C {devices/lab_pin.sym} -20 520 0 0 {name=l14 lab=cm1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 520 0 0 {name=M4
W=16
L=4
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 490 0 1 {name=l17 lab=o1n}
C {devices/lab_pin.sym} 880 520 0 0 {name=l18 lab=cm1}
C {devices/lab_pin.sym} 920 550 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 920 520 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 520 0 0 {name=R1
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l21 lab=o1p}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l22 lab=cm1}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R2
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 750 0 1 {name=l24 lab=o1n}
C {devices/lab_pin.sym} 0 810 0 1 {name=l25 lab=cm1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=M5
W=28
L=1
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l27 lab=outp}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l28 lab=o1p}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1040 0 0 {name=M6
W=28
L=1
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l32 lab=o1n}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=M7
W=72
L=1
nf=12
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l36 lab=cmc}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l37 lab=outp}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M8
W=72
L=1
nf=12
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l40 lab=cmc}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l41 lab=outn}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=R3
W=0.35
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l43 lab=o1p}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l44 lab=zp}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1560 0 0 {name=R4
W=0.35
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l46 lab=o1n}
C {devices/lab_pin.sym} 900 1590 0 1 {name=l47 lab=zn}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1560 0 0 {name=C1 model=cap_mim_m3_1 W=27.2361 L=27.2361 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l49 lab=zp}
C {devices/lab_pin.sym} 1800 1590 0 1 {name=l50 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1820 0 0 {name=C2 model=cap_mim_m3_1 W=27.2361 L=27.2361 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l51 lab=zn}
C {devices/lab_pin.sym} 0 1850 0 1 {name=l52 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1820 0 0 {name=C3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1790 0 1 {name=l53 lab=o1p}
C {devices/lab_pin.sym} 900 1850 0 1 {name=l54 lab=cm1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1820 0 0 {name=C4 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1790 0 1 {name=l55 lab=o1n}
C {devices/lab_pin.sym} 1800 1850 0 1 {name=l56 lab=cm1}
