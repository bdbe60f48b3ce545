* ulua_adb: mismatch-free flip-around delay, two capacitors per side used on alternate periods

.subckt ulua_adb in_p in_n out_p out_n
+ smp_a smp_a_b top_a top_a_b smp_b smp_b_b top_b top_b_b
+ flip_a flip_a_b flip_b flip_b_b sum_a sum_a_b sum_b sum_b_b
+ ota_rst ota_rst_b cm1 cm1_b cm2 cm2_b
+ vbp vbn cmref vcm vcmi vdd vss
+ wc=22.21 nc=2 ms=4 mf=4 cadd=1000

* amplifier with this block's own Miller capacitors
xamp sum_n sum_p out_p out_n cmc vbp vbn vdd vss ulua_adb_amp cadd={cadd}
xcmfb out_p out_n cmc vcm cmref cm1 cm1_b cm2 cm2_b ota_rst ota_rst_b vdd vss ulua_cmfb

* delay capacitors: top plate (c0) on the summing side
xca_p ta_p ba_p sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF={nc} m={nc}
xcb_p tb_p bb_p sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF={nc} m={nc}
xca_n ta_n ba_n sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF={nc} m={nc}
xcb_n tb_n bb_n sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF={nc} m={nc}

* sampling on the bottom plate, summing side opens first
xsa_p in_p ba_p smp_a smp_a_b vdd vss ulua_tg m={ms}
xsa_n in_n ba_n smp_a smp_a_b vdd vss ulua_tg m={ms}
xsb_p in_p bb_p smp_b smp_b_b vdd vss ulua_tg m={ms}
xsb_n in_n bb_n smp_b smp_b_b vdd vss ulua_tg m={ms}
xta_p ta_p vcmi top_a top_a_b vdd vss ulua_tg m={ms}
xta_n ta_n vcmi top_a top_a_b vdd vss ulua_tg m={ms}
xtb_p tb_p vcmi top_b top_b_b vdd vss ulua_tg m={ms}
xtb_n tb_n vcmi top_b top_b_b vdd vss ulua_tg m={ms}

* flip into the loop; the summing side (sum_a, sum_b) lets go a tick before the output
* side, because the output-side switch releases a charge that follows the old sample
* and would otherwise land on the summing node
xfao_p ba_p out_p flip_a flip_a_b vdd vss ulua_tg m={mf}
xfai_p ta_p sum_p sum_a sum_a_b vdd vss ulua_tg m={mf}
xfao_n ba_n out_n flip_a flip_a_b vdd vss ulua_tg m={mf}
xfai_n ta_n sum_n sum_a sum_a_b vdd vss ulua_tg m={mf}
xfbo_p bb_p out_p flip_b flip_b_b vdd vss ulua_tg m={mf}
xfbi_p tb_p sum_p sum_b sum_b_b vdd vss ulua_tg m={mf}
xfbo_n bb_n out_n flip_b flip_b_b vdd vss ulua_tg m={mf}
xfbi_n tb_n sum_n sum_b sum_b_b vdd vss ulua_tg m={mf}

* reset state: inputs to vcmi, outputs to vcm
xrs_p sum_p vcmi ota_rst ota_rst_b vdd vss ulua_tg
xrs_n sum_n vcmi ota_rst ota_rst_b vdd vss ulua_tg
xro_p out_p vcm ota_rst ota_rst_b vdd vss ulua_tg m=2
xro_n out_n vcm ota_rst ota_rst_b vdd vss ulua_tg m=2

* estimated wire loads; the bottom plates carry 5 % of their capacitor
cw_ba_p ba_p vss {0.05*nc*2e-15*(wc+0.15)*(wc+0.15)}
cw_bb_p bb_p vss {0.05*nc*2e-15*(wc+0.15)*(wc+0.15)}
cw_ba_n ba_n vss {0.05*nc*2e-15*(wc+0.15)*(wc+0.15)}
cw_bb_n bb_n vss {0.05*nc*2e-15*(wc+0.15)*(wc+0.15)}
cw_ta_p ta_p vss 5f
cw_tb_p tb_p vss 5f
cw_ta_n ta_n vss 5f
cw_tb_n tb_n vss 5f
cw_sum_p sum_p vss 10f
cw_sum_n sum_n vss 10f
cw_out_p out_p vss 20f
cw_out_n out_n vss 20f
.ends
