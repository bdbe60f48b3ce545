v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=cmc}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=cmref}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=ph1}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=ph1_b}
C {devices/ipin.sym} -300 -190 0 0 {name=p8 lab=ph2}
C {devices/ipin.sym} -300 -160 0 0 {name=p9 lab=ph2_b}
C {devices/ipin.sym} -300 -130 0 0 {name=p10 lab=rst}
C {devices/ipin.sym} -300 -100 0 0 {name=p11 lab=rst_b}
C {devices/iopin.sym} -300 -70 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p13 lab=vss}
T {switched-capacitor common-mode feedback: C3 and C4 charge to vcm-cmref in ph1 and join outp, outn and cmc in ph2; rst ties cmc to cmref} 0 -60 0 0 0.3 0.3 {}
T {C1, C2 400 fF (10 units): sensing, large against the 0.7 pF of the OTA's cmc gates} 40 300 0 0 0.2 0.2 {}
T {same as C1} 940 300 0 0 0.2 0.2 {}
T {C3, C4 200 fF (5 units): remove a third of the error each slot} 1840 300 0 0 0.2 0.2 {}
T {same as C3} 40 560 0 0 0.2 0.2 {}
T {low-Vt gates W=1 and 2 at minimum length: cmref falls to 0.36 V at ss -40 C and vcm is mid-rail; small for little injection} 60 825 0 0 0.2 0.2 {}
T {W=2 L=0.35 low-Vt, with M1n} 960 825 0 0 0.2 0.2 {}
T {W=1 L=0.15 low-Vt, as M1n} 1860 825 0 0 0.2 0.2 {}
T {W=2 L=0.35 low-Vt, with M3n} 60 1085 0 0 0.2 0.2 {}
T {W=1 L=0.15 low-Vt, as M1n} 60 1345 0 0 0.2 0.2 {}
T {W=2 L=0.35 low-Vt, with M5n} 960 1345 0 0 0.2 0.2 {}
T {W=1 L=0.15 low-Vt, as M1n} 1860 1345 0 0 0.2 0.2 {}
T {W=2 L=0.35 low-Vt, with M7n} 60 1605 0 0 0.2 0.2 {}
T {W=1 L=0.15 low-Vt, as M1n} 60 1865 0 0 0.2 0.2 {}
T {W=2 L=0.35 low-Vt, with M9n} 960 1865 0 0 0.2 0.2 {}
T {W=1 L=0.15 low-Vt, as M1n} 1860 1865 0 0 0.2 0.2 {}
T {W=2 L=0.35 low-Vt, with M11n} 60 2125 0 0 0.2 0.2 {}
T {W=1 L=0.15 low-Vt, as M1n} 60 2385 0 0 0.2 0.2 {}
T {W=2 L=0.35 low-Vt, with M13n} 960 2385 0 0 0.2 0.2 {}
T {W=1 L=0.15 low-Vt, as M1n} 1860 2385 0 0 0.2 0.2 {}
T {W=2 L=0.35 low-Vt, with M15n} 60 2645 0 0 0.2 0.2 {}
T {W=1 L=0.15 low-Vt, as M1n} 60 2905 0 0 0.2 0.2 {}
T {W=2 L=0.35 low-Vt, with M17n} 960 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 model=cap_mim_m3_1 W=13.9921 L=13.9921 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l1 lab=cmc}
C {devices/lab_pin.sym} 0 290 0 1 {name=l2 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=C2 model=cap_mim_m3_1 W=13.9921 L=13.9921 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 1 {name=l3 lab=cmc}
C {devices/lab_pin.sym} 900 290 0 1 {name=l4 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 260 0 0 {name=C3 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l5 lab=tp}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l6 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C4 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 1 {name=l7 lab=tn}
C {devices/lab_pin.sym} 0 550 0 1 {name=l8 lab=bn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=M1n
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l9 lab=bp}
C {devices/lab_pin.sym} -20 780 0 0 {name=l10 lab=ph1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 20 780 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 780 0 0 {name=M1p
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 750 0 1 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 880 780 0 0 {name=l14 lab=ph1_b}
C {devices/lab_pin.sym} 920 810 0 1 {name=l15 lab=bp}
C {devices/lab_pin.sym} 920 780 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 780 0 0 {name=M3n
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l17 lab=tp}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l18 lab=ph1}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l19 lab=cmref}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=M3p
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l21 lab=cmref}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l22 lab=ph1_b}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l23 lab=tp}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=M5n
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l25 lab=bp}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l26 lab=ph2}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l27 lab=outp}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1300 0 0 {name=M5p
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l30 lab=ph2_b}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l31 lab=bp}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1300 0 0 {name=M7n
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l33 lab=tp}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l34 lab=ph2}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l35 lab=cmc}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=M7p
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l37 lab=cmc}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l38 lab=ph2_b}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l39 lab=tp}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1820 0 0 {name=M9n
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l41 lab=bn}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l42 lab=ph1}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l43 lab=vcm}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1820 0 0 {name=M9p
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l46 lab=ph1_b}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l47 lab=bn}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1820 0 0 {name=M11n
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l49 lab=tn}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l50 lab=ph1}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l51 lab=cmref}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=M11p
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l53 lab=cmref}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l54 lab=ph1_b}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l55 lab=tn}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2340 0 0 {name=M13n
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l57 lab=bn}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l58 lab=ph2}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l59 lab=outn}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2340 0 0 {name=M13p
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2310 0 1 {name=l61 lab=outn}
C {devices/lab_pin.sym} 880 2340 0 0 {name=l62 lab=ph2_b}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l63 lab=bn}
C {devices/lab_pin.sym} 920 2340 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2340 0 0 {name=M15n
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 2310 0 1 {name=l65 lab=tn}
C {devices/lab_pin.sym} 1780 2340 0 0 {name=l66 lab=ph2}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l67 lab=cmc}
C {devices/lab_pin.sym} 1820 2340 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=M15p
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l69 lab=cmc}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l70 lab=ph2_b}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l71 lab=tn}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2860 0 0 {name=M17n
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l73 lab=cmc}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l74 lab=rst}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l75 lab=cmref}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2860 0 0 {name=M17p
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2830 0 1 {name=l77 lab=cmref}
C {devices/lab_pin.sym} 880 2860 0 0 {name=l78 lab=rst_b}
C {devices/lab_pin.sym} 920 2890 0 1 {name=l79 lab=cmc}
C {devices/lab_pin.sym} 920 2860 0 1 {name=l80 lab=vdd}
