v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -300 -370 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=cmref}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} -300 -250 0 0 {name=p11 lab=vcm_pin}
C {devices/opin.sym} -300 -220 0 0 {name=p6 lab=vcmi}
C {devices/opin.sym} -300 -190 0 0 {name=p7 lab=vtrim_p}
C {devices/opin.sym} -300 -160 0 0 {name=p8 lab=vtrim_n}
C {devices/iopin.sym} -300 -130 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p10 lab=vss}
T {bias from the 10 uA reference: cascoded NMOS copies, vbp diode, replica for cmref, resistor divider and followers for vcm, vcm_pin and vcmi} 0 -60 0 0 0.3 0.3 {}
T {W=16 L=1 low-Vt: cascode gate diode, iref near 1.4 V} 60 305 0 0 0.2 0.2 {}
T {W=4 L=2: reference diode, 10 uA} 960 305 0 0 0.2 0.2 {}
T {W=4 L=2: 10 uA for vbp} 1860 305 0 0 0.2 0.2 {}
T {W=16 L=1 low-Vt: cascode, drain of M3 follows M2} 60 565 0 0 0.2 0.2 {}
T {W=24 L=2 low-Vt: vbp diode, the OTA tail is 3 times} 60 825 0 0 0.2 0.2 {}
T {W=4 L=2: 10 uA for cmref} 960 825 0 0 0.2 0.2 {}
T {W=16 L=1 low-Vt: cascode, as M4} 1860 825 0 0 0.2 0.2 {}
T {W=11.65 L=1: replica of the OTA's M7 at 10 uA, sized so cmref is within 4 mV of the cmc the OTA needs} 60 1085 0 0 0.2 0.2 {}
T {divider near 8 uA at 1.8 V: vtrim_p and vtrim_n at vdd/2 +/- 12 mV, vcm_ref at vdd/2, vcmi_ref at 0.36 vdd} 40 1340 0 0 0.2 0.2 {}
T {L=0.6, part of the divider} 940 1340 0 0 0.2 0.2 {}
T {L=0.6, part of the divider} 1840 1340 0 0 0.2 0.2 {}
T {L=29, part of the divider} 40 1600 0 0 0.2 0.2 {}
T {L=79, part of the divider} 940 1600 0 0 0.2 0.2 {}
T {W=8 L=2: 20 uA tail of the vcm follower} 60 1865 0 0 0.2 0.2 {}
T {W=8 L=1 low-Vt pair: works down to vcm = 0.81 V} 960 1865 0 0 0.2 0.2 {}
T {same as M10} 1860 1865 0 0 0.2 0.2 {}
T {W=4 L=1 low-Vt mirror} 60 2125 0 0 0.2 0.2 {}
T {same as M12} 960 2125 0 0 0.2 0.2 {}
T {W=48 L=2 low-Vt: 20 uA tail of the vcmi follower} 60 2385 0 0 0.2 0.2 {}
T {W=16 L=1 low-Vt PMOS pair: vcmi near 0.36 vdd is too low for an NMOS pair} 960 2385 0 0 0.2 0.2 {}
T {same as M15} 1860 2385 0 0 0.2 0.2 {}
T {W=4 L=1 mirror} 60 2645 0 0 0.2 0.2 {}
T {same as M17} 960 2645 0 0 0.2 0.2 {}
T {C1, C2 2 pF: hold vcm and vcmi against switch kicks with the followers} 40 2900 0 0 0.2 0.2 {}
T {same as C1} 940 2900 0 0 0.2 0.2 {}
T {W=8 L=2: 20 uA tail, as M9; the pin's own follower, free of the load that the reset ties put on vcm} 60 3125 0 0 0.2 0.2 {}
T {same as M10} 960 3125 0 0 0.2 0.2 {}
T {same as M11} 1860 3125 0 0 0.2 0.2 {}
T {same as M12} 60 3385 0 0 0.2 0.2 {}
T {same as M13} 960 3385 0 0 0.2 0.2 {}
T {L=97 (0.1 MOhm): with C3, a 75 ns filter that keeps the switching spikes on vcm_ref off the pin} 1840 3385 0 0 0.2 0.2 {}
T {C3 0.5 pF: the filter's capacitor} 40 3645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M1
W=16
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 260 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 290 0 1 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 260 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M2
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 230 0 1 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 880 260 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 920 290 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 920 260 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M3
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M4
W=16
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} -20 520 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 20 550 0 1 {name=l15 lab=n1}
C {devices/lab_pin.sym} 20 520 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=M5
W=24
L=2
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 20 810 0 1 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 20 780 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M6
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 750 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} 880 780 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 920 810 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 920 780 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 780 0 0 {name=M7
W=16
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l25 lab=cmref}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l27 lab=n2}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M8
W=11.65
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l30 lab=cmref}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l31 lab=cmref}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R1
W=0.35
L=108.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l34 lab=vtrim_p}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1300 0 0 {name=R2
W=0.35
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l36 lab=vtrim_p}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l37 lab=vcm_ref}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1300 0 0 {name=R3
W=0.35
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l39 lab=vcm_ref}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l40 lab=vtrim_n}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=R4
W=0.35
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l42 lab=vtrim_n}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l43 lab=vcmi_ref}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1560 0 0 {name=R5
W=0.35
L=79
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l45 lab=vcmi_ref}
C {devices/lab_pin.sym} 900 1590 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M9
W=8
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l48 lab=ta}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1820 0 0 {name=M10
W=8
L=1
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l52 lab=xa}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l53 lab=vcm_ref}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l54 lab=ta}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1820 0 0 {name=M11
W=8
L=1
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l56 lab=vcm}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l57 lab=vcm}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l58 lab=ta}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=M12
W=4
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l61 lab=xa}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l62 lab=xa}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2080 0 0 {name=M13
W=4
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l65 lab=xa}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l66 lab=vcm}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=M14
W=48
L=2
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l69 lab=vbp}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l70 lab=tb}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2340 0 0 {name=M15
W=16
L=1
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2310 0 1 {name=l72 lab=tb}
C {devices/lab_pin.sym} 880 2340 0 0 {name=l73 lab=vcmi_ref}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l74 lab=xb}
C {devices/lab_pin.sym} 920 2340 0 1 {name=l75 lab=tb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2340 0 0 {name=M16
W=16
L=1
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 2310 0 1 {name=l76 lab=tb}
C {devices/lab_pin.sym} 1780 2340 0 0 {name=l77 lab=vcmi}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l78 lab=vcmi}
C {devices/lab_pin.sym} 1820 2340 0 1 {name=l79 lab=tb}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M17
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l80 lab=xb}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l81 lab=xb}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=M18
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2570 0 1 {name=l84 lab=vcmi}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l85 lab=xb}
C {devices/lab_pin.sym} 920 2630 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 920 2600 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2860 0 0 {name=C1 model=cap_mim_m3_1 W=31.4728 L=31.4728 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l88 lab=vcm}
C {devices/lab_pin.sym} 0 2890 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2860 0 0 {name=C2 model=cap_mim_m3_1 W=31.4728 L=31.4728 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2830 0 1 {name=l90 lab=vcmi}
C {devices/lab_pin.sym} 900 2890 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3080 0 0 {name=M19
W=8
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3050 0 1 {name=l92 lab=tc}
C {devices/lab_pin.sym} -20 3080 0 0 {name=l93 lab=vbn}
C {devices/lab_pin.sym} 20 3110 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 20 3080 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 3080 0 0 {name=M20
W=8
L=1
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3050 0 1 {name=l96 lab=xc}
C {devices/lab_pin.sym} 880 3080 0 0 {name=l97 lab=vcm_filtered}
C {devices/lab_pin.sym} 920 3110 0 1 {name=l98 lab=tc}
C {devices/lab_pin.sym} 920 3080 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3080 0 0 {name=M21
W=8
L=1
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 3050 0 1 {name=l100 lab=vcm_pin}
C {devices/lab_pin.sym} 1780 3080 0 0 {name=l101 lab=vcm_pin}
C {devices/lab_pin.sym} 1820 3110 0 1 {name=l102 lab=tc}
C {devices/lab_pin.sym} 1820 3080 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3340 0 0 {name=M22
W=4
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3310 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} -20 3340 0 0 {name=l105 lab=xc}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l106 lab=xc}
C {devices/lab_pin.sym} 20 3340 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 3340 0 0 {name=M23
W=4
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3310 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 880 3340 0 0 {name=l109 lab=xc}
C {devices/lab_pin.sym} 920 3370 0 1 {name=l110 lab=vcm_pin}
C {devices/lab_pin.sym} 920 3340 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1800 3340 0 0 {name=R6
W=0.35
L=97
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 3310 0 1 {name=l112 lab=vcm_ref}
C {devices/lab_pin.sym} 1800 3370 0 1 {name=l113 lab=vcm_filtered}
C {devices/lab_pin.sym} 1780 3340 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3600 0 0 {name=C3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3570 0 1 {name=l115 lab=vcm_filtered}
C {devices/lab_pin.sym} 0 3630 0 1 {name=l116 lab=vss}
