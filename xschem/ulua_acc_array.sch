v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {40 fF unit: W=L=4.32 (4.47 um drawn after the kit's 0.15 um bias), one instance per unit so each varies alone} 0 -420 0 0 0.3 0.3 {}
T {c0 is the top plate and faces the summing side; c1, the bottom plate, faces the switch to the source} 0 -380 0 0 0.3 0.3 {}
T {taps h0 to h11 = 3, 3, 2, 16, 35, 49, 49, 35, 16, 2, 3, 3 units; negative taps are crossed at the level above} 0 -340 0 0 0.3 0.3 {}
T {p side} -150 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0P[2:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 lab=t0_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=b0_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1P[2:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l2 lab=t1_p}
C {devices/lab_pin.sym} 200 30 0 0 {name=l3 lab=b1_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2P[1:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l4 lab=t2_p}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5 lab=b2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3P[15:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l6 lab=t3_p}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=b3_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C4P[34:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 lab=t4_p}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 lab=b4_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C5P[48:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l10 lab=t5_p}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l11 lab=b5_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C6P[48:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l12 lab=t6_p}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l13 lab=b6_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C7P[34:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l14 lab=t7_p}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l15 lab=b7_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C8P[15:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l16 lab=t8_p}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l17 lab=b8_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C9P[1:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l18 lab=t9_p}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l19 lab=b9_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C10P[2:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l20 lab=t10_p}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l21 lab=b10_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C11P[2:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l22 lab=t11_p}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l23 lab=b11_p}
T {feedback: 44 units, so code 16 of the gain trim makes 48} 2400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CFP[43:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l24 lab=sum_p}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l25 lab=out_p}
T {gain trim: 10 fF, 20 fF, 1, 2 and 4 units, a 0.52 % step} 2600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CG0P model=cap_mim_m3_1 W=2.09 L=2.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l26 lab=sum_p}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l27 lab=g0_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=CG1P model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l28 lab=sum_p}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l29 lab=g1_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CG2P model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l30 lab=sum_p}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l31 lab=g2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 0 0 0 {name=CG3P[1:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l32 lab=sum_p}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l33 lab=g3_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=CG4P[3:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l34 lab=sum_p}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l35 lab=g4_p}
T {offset trim: 1, 2, 4 and 8 units toggled between vtrim_p and vtrim_n, about 0.5 mV a unit on each side} 3200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=CO0P model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l36 lab=sum_p}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l37 lab=o0_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 0 0 0 {name=CO1P[1:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l38 lab=sum_p}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l39 lab=o1_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 0 0 0 {name=CO2P[3:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l40 lab=sum_p}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l41 lab=o2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 0 0 0 {name=CO3P[7:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l42 lab=sum_p}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l43 lab=o3_p}
T {n side} -150 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C0N[2:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l50 lab=t0_n}
C {devices/lab_pin.sym} 0 330 0 0 {name=l51 lab=b0_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C1N[2:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 0 {name=l52 lab=t1_n}
C {devices/lab_pin.sym} 200 330 0 0 {name=l53 lab=b1_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C2N[1:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l54 lab=t2_n}
C {devices/lab_pin.sym} 400 330 0 0 {name=l55 lab=b2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C3N[15:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l56 lab=t3_n}
C {devices/lab_pin.sym} 600 330 0 0 {name=l57 lab=b3_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C4N[34:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l58 lab=t4_n}
C {devices/lab_pin.sym} 800 330 0 0 {name=l59 lab=b4_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C5N[48:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l60 lab=t5_n}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l61 lab=b5_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C6N[48:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l62 lab=t6_n}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l63 lab=b6_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C7N[34:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l64 lab=t7_n}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l65 lab=b7_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C8N[15:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l66 lab=t8_n}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l67 lab=b8_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C9N[1:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l68 lab=t9_n}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l69 lab=b9_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C10N[2:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l70 lab=t10_n}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l71 lab=b10_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 300 0 0 {name=C11N[2:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l72 lab=t11_n}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l73 lab=b11_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=CFN[43:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l74 lab=sum_n}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l75 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=CG0N model=cap_mim_m3_1 W=2.09 L=2.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l76 lab=sum_n}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l77 lab=g0_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 300 0 0 {name=CG1N model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l78 lab=sum_n}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l79 lab=g1_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=CG2N model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l80 lab=sum_n}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l81 lab=g2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 300 0 0 {name=CG3N[1:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l82 lab=sum_n}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l83 lab=g3_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 300 0 0 {name=CG4N[3:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l84 lab=sum_n}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l85 lab=g4_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 300 0 0 {name=CO0N model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 270 0 0 {name=l86 lab=sum_n}
C {devices/lab_pin.sym} 3200 330 0 0 {name=l87 lab=o0_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 300 0 0 {name=CO1N[1:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 270 0 0 {name=l88 lab=sum_n}
C {devices/lab_pin.sym} 3300 330 0 0 {name=l89 lab=o1_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 300 0 0 {name=CO2N[3:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 270 0 0 {name=l90 lab=sum_n}
C {devices/lab_pin.sym} 3400 330 0 0 {name=l91 lab=o2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 300 0 0 {name=CO3N[7:0] model=cap_mim_m3_1 W=4.32 L=4.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 270 0 0 {name=l92 lab=sum_n}
C {devices/lab_pin.sym} 3500 330 0 0 {name=l93 lab=o3_n}
C {devices/iopin.sym} -600 -300 0 0 {name=p0 lab=t0_p}
C {devices/iopin.sym} -600 -280 0 0 {name=p1 lab=b0_p}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=t1_p}
C {devices/iopin.sym} -600 -240 0 0 {name=p3 lab=b1_p}
C {devices/iopin.sym} -600 -220 0 0 {name=p4 lab=t2_p}
C {devices/iopin.sym} -600 -200 0 0 {name=p5 lab=b2_p}
C {devices/iopin.sym} -600 -180 0 0 {name=p6 lab=t3_p}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=b3_p}
C {devices/iopin.sym} -600 -140 0 0 {name=p8 lab=t4_p}
C {devices/iopin.sym} -600 -120 0 0 {name=p9 lab=b4_p}
C {devices/iopin.sym} -600 -100 0 0 {name=p10 lab=t5_p}
C {devices/iopin.sym} -600 -80 0 0 {name=p11 lab=b5_p}
C {devices/iopin.sym} -600 -60 0 0 {name=p12 lab=t6_p}
C {devices/iopin.sym} -600 -40 0 0 {name=p13 lab=b6_p}
C {devices/iopin.sym} -600 -20 0 0 {name=p14 lab=t7_p}
C {devices/iopin.sym} -600 0 0 0 {name=p15 lab=b7_p}
C {devices/iopin.sym} -600 20 0 0 {name=p16 lab=t8_p}
C {devices/iopin.sym} -600 40 0 0 {name=p17 lab=b8_p}
C {devices/iopin.sym} -600 60 0 0 {name=p18 lab=t9_p}
C {devices/iopin.sym} -600 80 0 0 {name=p19 lab=b9_p}
C {devices/iopin.sym} -600 100 0 0 {name=p20 lab=t10_p}
C {devices/iopin.sym} -600 120 0 0 {name=p21 lab=b10_p}
C {devices/iopin.sym} -600 140 0 0 {name=p22 lab=t11_p}
C {devices/iopin.sym} -600 160 0 0 {name=p23 lab=b11_p}
C {devices/iopin.sym} -400 -300 0 0 {name=p24 lab=t0_n}
C {devices/iopin.sym} -400 -280 0 0 {name=p25 lab=b0_n}
C {devices/iopin.sym} -400 -260 0 0 {name=p26 lab=t1_n}
C {devices/iopin.sym} -400 -240 0 0 {name=p27 lab=b1_n}
C {devices/iopin.sym} -400 -220 0 0 {name=p28 lab=t2_n}
C {devices/iopin.sym} -400 -200 0 0 {name=p29 lab=b2_n}
C {devices/iopin.sym} -400 -180 0 0 {name=p30 lab=t3_n}
C {devices/iopin.sym} -400 -160 0 0 {name=p31 lab=b3_n}
C {devices/iopin.sym} -400 -140 0 0 {name=p32 lab=t4_n}
C {devices/iopin.sym} -400 -120 0 0 {name=p33 lab=b4_n}
C {devices/iopin.sym} -400 -100 0 0 {name=p34 lab=t5_n}
C {devices/iopin.sym} -400 -80 0 0 {name=p35 lab=b5_n}
C {devices/iopin.sym} -400 -60 0 0 {name=p36 lab=t6_n}
C {devices/iopin.sym} -400 -40 0 0 {name=p37 lab=b6_n}
C {devices/iopin.sym} -400 -20 0 0 {name=p38 lab=t7_n}
C {devices/iopin.sym} -400 0 0 0 {name=p39 lab=b7_n}
C {devices/iopin.sym} -400 20 0 0 {name=p40 lab=t8_n}
C {devices/iopin.sym} -400 40 0 0 {name=p41 lab=b8_n}
C {devices/iopin.sym} -400 60 0 0 {name=p42 lab=t9_n}
C {devices/iopin.sym} -400 80 0 0 {name=p43 lab=b9_n}
C {devices/iopin.sym} -400 100 0 0 {name=p44 lab=t10_n}
C {devices/iopin.sym} -400 120 0 0 {name=p45 lab=b10_n}
C {devices/iopin.sym} -400 140 0 0 {name=p46 lab=t11_n}
C {devices/iopin.sym} -400 160 0 0 {name=p47 lab=b11_n}
C {devices/iopin.sym} -600 220 0 0 {name=p48 lab=sum_p}
C {devices/iopin.sym} -600 240 0 0 {name=p49 lab=sum_n}
C {devices/iopin.sym} -600 260 0 0 {name=p50 lab=out_p}
C {devices/iopin.sym} -600 280 0 0 {name=p51 lab=out_n}
C {devices/iopin.sym} -600 320 0 0 {name=p52 lab=g0_p}
C {devices/iopin.sym} -600 340 0 0 {name=p53 lab=g1_p}
C {devices/iopin.sym} -600 360 0 0 {name=p54 lab=g2_p}
C {devices/iopin.sym} -600 380 0 0 {name=p55 lab=g3_p}
C {devices/iopin.sym} -600 400 0 0 {name=p56 lab=g4_p}
C {devices/iopin.sym} -400 320 0 0 {name=p57 lab=g0_n}
C {devices/iopin.sym} -400 340 0 0 {name=p58 lab=g1_n}
C {devices/iopin.sym} -400 360 0 0 {name=p59 lab=g2_n}
C {devices/iopin.sym} -400 380 0 0 {name=p60 lab=g3_n}
C {devices/iopin.sym} -400 400 0 0 {name=p61 lab=g4_n}
C {devices/iopin.sym} -600 440 0 0 {name=p62 lab=o0_p}
C {devices/iopin.sym} -600 460 0 0 {name=p63 lab=o1_p}
C {devices/iopin.sym} -600 480 0 0 {name=p64 lab=o2_p}
C {devices/iopin.sym} -600 500 0 0 {name=p65 lab=o3_p}
C {devices/iopin.sym} -400 440 0 0 {name=p66 lab=o0_n}
C {devices/iopin.sym} -400 460 0 0 {name=p67 lab=o1_n}
C {devices/iopin.sym} -400 480 0 0 {name=p68 lab=o2_n}
C {devices/iopin.sym} -400 500 0 0 {name=p69 lab=o3_n}
