v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -320 100 -320 {}
L 4 100 -320 100 520 {}
L 4 100 520 -100 520 {}
L 4 -100 520 -100 -320 {}
T {@symname} -60 -350 0 0 0.3 0.3 {}
T {@name} -60 530 0 0 0.3 0.3 {}
B 5 -123 -303 -117 -297 {name=t0_p dir=inout}
L 7 -120 -300 -100 -300 {}
T {t0_p} -95 -306 0 0 0.12 0.12 {}
B 5 -123 -283 -117 -277 {name=b0_p dir=inout}
L 7 -120 -280 -100 -280 {}
T {b0_p} -95 -286 0 0 0.12 0.12 {}
B 5 -123 -263 -117 -257 {name=t1_p dir=inout}
L 7 -120 -260 -100 -260 {}
T {t1_p} -95 -266 0 0 0.12 0.12 {}
B 5 -123 -243 -117 -237 {name=b1_p dir=inout}
L 7 -120 -240 -100 -240 {}
T {b1_p} -95 -246 0 0 0.12 0.12 {}
B 5 -123 -223 -117 -217 {name=t2_p dir=inout}
L 7 -120 -220 -100 -220 {}
T {t2_p} -95 -226 0 0 0.12 0.12 {}
B 5 -123 -203 -117 -197 {name=b2_p dir=inout}
L 7 -120 -200 -100 -200 {}
T {b2_p} -95 -206 0 0 0.12 0.12 {}
B 5 -123 -183 -117 -177 {name=t3_p dir=inout}
L 7 -120 -180 -100 -180 {}
T {t3_p} -95 -186 0 0 0.12 0.12 {}
B 5 -123 -163 -117 -157 {name=b3_p dir=inout}
L 7 -120 -160 -100 -160 {}
T {b3_p} -95 -166 0 0 0.12 0.12 {}
B 5 -123 -143 -117 -137 {name=t4_p dir=inout}
L 7 -120 -140 -100 -140 {}
T {t4_p} -95 -146 0 0 0.12 0.12 {}
B 5 -123 -123 -117 -117 {name=b4_p dir=inout}
L 7 -120 -120 -100 -120 {}
T {b4_p} -95 -126 0 0 0.12 0.12 {}
B 5 -123 -103 -117 -97 {name=t5_p dir=inout}
L 7 -120 -100 -100 -100 {}
T {t5_p} -95 -106 0 0 0.12 0.12 {}
B 5 -123 -83 -117 -77 {name=b5_p dir=inout}
L 7 -120 -80 -100 -80 {}
T {b5_p} -95 -86 0 0 0.12 0.12 {}
B 5 -123 -63 -117 -57 {name=t6_p dir=inout}
L 7 -120 -60 -100 -60 {}
T {t6_p} -95 -66 0 0 0.12 0.12 {}
B 5 -123 -43 -117 -37 {name=b6_p dir=inout}
L 7 -120 -40 -100 -40 {}
T {b6_p} -95 -46 0 0 0.12 0.12 {}
B 5 -123 -23 -117 -17 {name=t7_p dir=inout}
L 7 -120 -20 -100 -20 {}
T {t7_p} -95 -26 0 0 0.12 0.12 {}
B 5 -123 -3 -117 3 {name=b7_p dir=inout}
L 7 -120 0 -100 0 {}
T {b7_p} -95 -6 0 0 0.12 0.12 {}
B 5 -123 17 -117 23 {name=t8_p dir=inout}
L 7 -120 20 -100 20 {}
T {t8_p} -95 14 0 0 0.12 0.12 {}
B 5 -123 37 -117 43 {name=b8_p dir=inout}
L 7 -120 40 -100 40 {}
T {b8_p} -95 34 0 0 0.12 0.12 {}
B 5 -123 57 -117 63 {name=t9_p dir=inout}
L 7 -120 60 -100 60 {}
T {t9_p} -95 54 0 0 0.12 0.12 {}
B 5 -123 77 -117 83 {name=b9_p dir=inout}
L 7 -120 80 -100 80 {}
T {b9_p} -95 74 0 0 0.12 0.12 {}
B 5 -123 97 -117 103 {name=t10_p dir=inout}
L 7 -120 100 -100 100 {}
T {t10_p} -95 94 0 0 0.12 0.12 {}
B 5 -123 117 -117 123 {name=b10_p dir=inout}
L 7 -120 120 -100 120 {}
T {b10_p} -95 114 0 0 0.12 0.12 {}
B 5 -123 137 -117 143 {name=t11_p dir=inout}
L 7 -120 140 -100 140 {}
T {t11_p} -95 134 0 0 0.12 0.12 {}
B 5 -123 157 -117 163 {name=b11_p dir=inout}
L 7 -120 160 -100 160 {}
T {b11_p} -95 154 0 0 0.12 0.12 {}
B 5 117 -303 123 -297 {name=t0_n dir=inout}
L 7 100 -300 120 -300 {}
T {t0_n} 95 -306 0 1 0.12 0.12 {}
B 5 117 -283 123 -277 {name=b0_n dir=inout}
L 7 100 -280 120 -280 {}
T {b0_n} 95 -286 0 1 0.12 0.12 {}
B 5 117 -263 123 -257 {name=t1_n dir=inout}
L 7 100 -260 120 -260 {}
T {t1_n} 95 -266 0 1 0.12 0.12 {}
B 5 117 -243 123 -237 {name=b1_n dir=inout}
L 7 100 -240 120 -240 {}
T {b1_n} 95 -246 0 1 0.12 0.12 {}
B 5 117 -223 123 -217 {name=t2_n dir=inout}
L 7 100 -220 120 -220 {}
T {t2_n} 95 -226 0 1 0.12 0.12 {}
B 5 117 -203 123 -197 {name=b2_n dir=inout}
L 7 100 -200 120 -200 {}
T {b2_n} 95 -206 0 1 0.12 0.12 {}
B 5 117 -183 123 -177 {name=t3_n dir=inout}
L 7 100 -180 120 -180 {}
T {t3_n} 95 -186 0 1 0.12 0.12 {}
B 5 117 -163 123 -157 {name=b3_n dir=inout}
L 7 100 -160 120 -160 {}
T {b3_n} 95 -166 0 1 0.12 0.12 {}
B 5 117 -143 123 -137 {name=t4_n dir=inout}
L 7 100 -140 120 -140 {}
T {t4_n} 95 -146 0 1 0.12 0.12 {}
B 5 117 -123 123 -117 {name=b4_n dir=inout}
L 7 100 -120 120 -120 {}
T {b4_n} 95 -126 0 1 0.12 0.12 {}
B 5 117 -103 123 -97 {name=t5_n dir=inout}
L 7 100 -100 120 -100 {}
T {t5_n} 95 -106 0 1 0.12 0.12 {}
B 5 117 -83 123 -77 {name=b5_n dir=inout}
L 7 100 -80 120 -80 {}
T {b5_n} 95 -86 0 1 0.12 0.12 {}
B 5 117 -63 123 -57 {name=t6_n dir=inout}
L 7 100 -60 120 -60 {}
T {t6_n} 95 -66 0 1 0.12 0.12 {}
B 5 117 -43 123 -37 {name=b6_n dir=inout}
L 7 100 -40 120 -40 {}
T {b6_n} 95 -46 0 1 0.12 0.12 {}
B 5 117 -23 123 -17 {name=t7_n dir=inout}
L 7 100 -20 120 -20 {}
T {t7_n} 95 -26 0 1 0.12 0.12 {}
B 5 117 -3 123 3 {name=b7_n dir=inout}
L 7 100 0 120 0 {}
T {b7_n} 95 -6 0 1 0.12 0.12 {}
B 5 117 17 123 23 {name=t8_n dir=inout}
L 7 100 20 120 20 {}
T {t8_n} 95 14 0 1 0.12 0.12 {}
B 5 117 37 123 43 {name=b8_n dir=inout}
L 7 100 40 120 40 {}
T {b8_n} 95 34 0 1 0.12 0.12 {}
B 5 117 57 123 63 {name=t9_n dir=inout}
L 7 100 60 120 60 {}
T {t9_n} 95 54 0 1 0.12 0.12 {}
B 5 117 77 123 83 {name=b9_n dir=inout}
L 7 100 80 120 80 {}
T {b9_n} 95 74 0 1 0.12 0.12 {}
B 5 117 97 123 103 {name=t10_n dir=inout}
L 7 100 100 120 100 {}
T {t10_n} 95 94 0 1 0.12 0.12 {}
B 5 117 117 123 123 {name=b10_n dir=inout}
L 7 100 120 120 120 {}
T {b10_n} 95 114 0 1 0.12 0.12 {}
B 5 117 137 123 143 {name=t11_n dir=inout}
L 7 100 140 120 140 {}
T {t11_n} 95 134 0 1 0.12 0.12 {}
B 5 117 157 123 163 {name=b11_n dir=inout}
L 7 100 160 120 160 {}
T {b11_n} 95 154 0 1 0.12 0.12 {}
B 5 -123 217 -117 223 {name=sum_p dir=inout}
L 7 -120 220 -100 220 {}
T {sum_p} -95 214 0 0 0.12 0.12 {}
B 5 -123 237 -117 243 {name=sum_n dir=inout}
L 7 -120 240 -100 240 {}
T {sum_n} -95 234 0 0 0.12 0.12 {}
B 5 -123 257 -117 263 {name=out_p dir=inout}
L 7 -120 260 -100 260 {}
T {out_p} -95 254 0 0 0.12 0.12 {}
B 5 -123 277 -117 283 {name=out_n dir=inout}
L 7 -120 280 -100 280 {}
T {out_n} -95 274 0 0 0.12 0.12 {}
B 5 -123 317 -117 323 {name=g0_p dir=inout}
L 7 -120 320 -100 320 {}
T {g0_p} -95 314 0 0 0.12 0.12 {}
B 5 -123 337 -117 343 {name=g1_p dir=inout}
L 7 -120 340 -100 340 {}
T {g1_p} -95 334 0 0 0.12 0.12 {}
B 5 -123 357 -117 363 {name=g2_p dir=inout}
L 7 -120 360 -100 360 {}
T {g2_p} -95 354 0 0 0.12 0.12 {}
B 5 -123 377 -117 383 {name=g3_p dir=inout}
L 7 -120 380 -100 380 {}
T {g3_p} -95 374 0 0 0.12 0.12 {}
B 5 -123 397 -117 403 {name=g4_p dir=inout}
L 7 -120 400 -100 400 {}
T {g4_p} -95 394 0 0 0.12 0.12 {}
B 5 117 317 123 323 {name=g0_n dir=inout}
L 7 100 320 120 320 {}
T {g0_n} 95 314 0 1 0.12 0.12 {}
B 5 117 337 123 343 {name=g1_n dir=inout}
L 7 100 340 120 340 {}
T {g1_n} 95 334 0 1 0.12 0.12 {}
B 5 117 357 123 363 {name=g2_n dir=inout}
L 7 100 360 120 360 {}
T {g2_n} 95 354 0 1 0.12 0.12 {}
B 5 117 377 123 383 {name=g3_n dir=inout}
L 7 100 380 120 380 {}
T {g3_n} 95 374 0 1 0.12 0.12 {}
B 5 117 397 123 403 {name=g4_n dir=inout}
L 7 100 400 120 400 {}
T {g4_n} 95 394 0 1 0.12 0.12 {}
B 5 -123 437 -117 443 {name=o0_p dir=inout}
L 7 -120 440 -100 440 {}
T {o0_p} -95 434 0 0 0.12 0.12 {}
B 5 -123 457 -117 463 {name=o1_p dir=inout}
L 7 -120 460 -100 460 {}
T {o1_p} -95 454 0 0 0.12 0.12 {}
B 5 -123 477 -117 483 {name=o2_p dir=inout}
L 7 -120 480 -100 480 {}
T {o2_p} -95 474 0 0 0.12 0.12 {}
B 5 -123 497 -117 503 {name=o3_p dir=inout}
L 7 -120 500 -100 500 {}
T {o3_p} -95 494 0 0 0.12 0.12 {}
B 5 117 437 123 443 {name=o0_n dir=inout}
L 7 100 440 120 440 {}
T {o0_n} 95 434 0 1 0.12 0.12 {}
B 5 117 457 123 463 {name=o1_n dir=inout}
L 7 100 460 120 460 {}
T {o1_n} 95 454 0 1 0.12 0.12 {}
B 5 117 477 123 483 {name=o2_n dir=inout}
L 7 100 480 120 480 {}
T {o2_n} 95 474 0 1 0.12 0.12 {}
B 5 117 497 123 503 {name=o3_n dir=inout}
L 7 100 500 120 500 {}
T {o3_n} 95 494 0 1 0.12 0.12 {}
