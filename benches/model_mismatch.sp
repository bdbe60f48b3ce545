* ulua-fourfold model: OTA offset and MIM unit spread of one mismatch sample

.param unit_w=4.32 unit_l=4.32

* the OTA in differential unity feedback with its own bias, inputs around vcmi and
* the output common mode held at vcm, as in ota_offset.sp
.subckt model_offset_cell vdd
iref vdd iref 10u
xbias iref vbp vbn cmref vcm vcm_pin vcmi vtrim_p vtrim_n vdd 0 ulua_bias
xota inp inn outp outn o1p o1n cmc vbp vbn vdd 0 ulua_ota
binp inp 0 v=v(vcmi)-0.5*(v(outp)-v(outn))
binn inn 0 v=v(vcmi)+0.5*(v(outp)-v(outn))
bcmc cmc 0 v=v(cmref)+100*(0.5*(v(outp)+v(outn))-v(vcm))
.ends

vdd vdd 0 {vdd}

* every instance draws its own mismatch
xo1 vdd model_offset_cell
xo2 vdd model_offset_cell
xo3 vdd model_offset_cell
xo4 vdd model_offset_cell
xo5 vdd model_offset_cell
xo6 vdd model_offset_cell
xo7 vdd model_offset_cell
xo8 vdd model_offset_cell
xo9 vdd model_offset_cell
xo10 vdd model_offset_cell
xo11 vdd model_offset_cell
xo12 vdd model_offset_cell
xo13 vdd model_offset_cell
xo14 vdd model_offset_cell
xo15 vdd model_offset_cell
xo16 vdd model_offset_cell

* unit capacitors, each on its own current meter
vdrive drive 0 dc 0 ac 1
xu1 drive u1 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu1 u1 0 0
xu2 drive u2 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu2 u2 0 0
xu3 drive u3 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu3 u3 0 0
xu4 drive u4 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu4 u4 0 0
xu5 drive u5 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu5 u5 0 0
xu6 drive u6 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu6 u6 0 0
xu7 drive u7 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu7 u7 0 0
xu8 drive u8 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu8 u8 0 0
xu9 drive u9 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu9 u9 0 0
xu10 drive u10 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu10 u10 0 0
xu11 drive u11 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu11 u11 0 0
xu12 drive u12 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu12 u12 0 0
xu13 drive u13 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu13 u13 0 0
xu14 drive u14 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu14 u14 0 0
xu15 drive u15 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu15 u15 0 0
xu16 drive u16 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu16 u16 0 0
xu17 drive u17 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu17 u17 0 0
xu18 drive u18 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu18 u18 0 0
xu19 drive u19 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu19 u19 0 0
xu20 drive u20 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu20 u20 0 0
xu21 drive u21 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu21 u21 0 0
xu22 drive u22 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu22 u22 0 0
xu23 drive u23 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu23 u23 0 0
xu24 drive u24 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu24 u24 0 0
xu25 drive u25 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu25 u25 0 0
xu26 drive u26 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu26 u26 0 0
xu27 drive u27 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu27 u27 0 0
xu28 drive u28 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu28 u28 0 0
xu29 drive u29 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu29 u29 0 0
xu30 drive u30 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu30 u30 0 0
xu31 drive u31 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu31 u31 0 0
xu32 drive u32 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu32 u32 0 0
xu33 drive u33 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu33 u33 0 0
xu34 drive u34 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu34 u34 0 0
xu35 drive u35 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu35 u35 0 0
xu36 drive u36 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu36 u36 0 0
xu37 drive u37 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu37 u37 0 0
xu38 drive u38 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu38 u38 0 0
xu39 drive u39 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu39 u39 0 0
xu40 drive u40 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu40 u40 0 0
xu41 drive u41 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu41 u41 0 0
xu42 drive u42 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu42 u42 0 0
xu43 drive u43 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu43 u43 0 0
xu44 drive u44 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu44 u44 0 0
xu45 drive u45 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu45 u45 0 0
xu46 drive u46 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu46 u46 0 0
xu47 drive u47 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu47 u47 0 0
xu48 drive u48 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu48 u48 0 0
xu49 drive u49 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu49 u49 0 0
xu50 drive u50 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu50 u50 0 0
xu51 drive u51 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu51 u51 0 0
xu52 drive u52 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu52 u52 0 0
xu53 drive u53 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu53 u53 0 0
xu54 drive u54 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu54 u54 0 0
xu55 drive u55 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu55 u55 0 0
xu56 drive u56 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu56 u56 0 0
xu57 drive u57 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu57 u57 0 0
xu58 drive u58 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu58 u58 0 0
xu59 drive u59 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu59 u59 0 0
xu60 drive u60 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu60 u60 0 0
xu61 drive u61 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu61 u61 0 0
xu62 drive u62 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu62 u62 0 0
xu63 drive u63 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu63 u63 0 0
xu64 drive u64 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l} MF=1 m=1
vu64 u64 0 0

.control
op

* input-referred offset of each cell
let offset_mv_1 = 1000*(v(xo1.inp)-v(xo1.inn))
if abs(1000*(0.5*(v(xo1.outp)+v(xo1.outn))-v(xo1.vcm))) > 10
  echo error: the output common mode of offset cell 1 is not at vcm
end
print offset_mv_1
let offset_mv_2 = 1000*(v(xo2.inp)-v(xo2.inn))
if abs(1000*(0.5*(v(xo2.outp)+v(xo2.outn))-v(xo2.vcm))) > 10
  echo error: the output common mode of offset cell 2 is not at vcm
end
print offset_mv_2
let offset_mv_3 = 1000*(v(xo3.inp)-v(xo3.inn))
if abs(1000*(0.5*(v(xo3.outp)+v(xo3.outn))-v(xo3.vcm))) > 10
  echo error: the output common mode of offset cell 3 is not at vcm
end
print offset_mv_3
let offset_mv_4 = 1000*(v(xo4.inp)-v(xo4.inn))
if abs(1000*(0.5*(v(xo4.outp)+v(xo4.outn))-v(xo4.vcm))) > 10
  echo error: the output common mode of offset cell 4 is not at vcm
end
print offset_mv_4
let offset_mv_5 = 1000*(v(xo5.inp)-v(xo5.inn))
if abs(1000*(0.5*(v(xo5.outp)+v(xo5.outn))-v(xo5.vcm))) > 10
  echo error: the output common mode of offset cell 5 is not at vcm
end
print offset_mv_5
let offset_mv_6 = 1000*(v(xo6.inp)-v(xo6.inn))
if abs(1000*(0.5*(v(xo6.outp)+v(xo6.outn))-v(xo6.vcm))) > 10
  echo error: the output common mode of offset cell 6 is not at vcm
end
print offset_mv_6
let offset_mv_7 = 1000*(v(xo7.inp)-v(xo7.inn))
if abs(1000*(0.5*(v(xo7.outp)+v(xo7.outn))-v(xo7.vcm))) > 10
  echo error: the output common mode of offset cell 7 is not at vcm
end
print offset_mv_7
let offset_mv_8 = 1000*(v(xo8.inp)-v(xo8.inn))
if abs(1000*(0.5*(v(xo8.outp)+v(xo8.outn))-v(xo8.vcm))) > 10
  echo error: the output common mode of offset cell 8 is not at vcm
end
print offset_mv_8
let offset_mv_9 = 1000*(v(xo9.inp)-v(xo9.inn))
if abs(1000*(0.5*(v(xo9.outp)+v(xo9.outn))-v(xo9.vcm))) > 10
  echo error: the output common mode of offset cell 9 is not at vcm
end
print offset_mv_9
let offset_mv_10 = 1000*(v(xo10.inp)-v(xo10.inn))
if abs(1000*(0.5*(v(xo10.outp)+v(xo10.outn))-v(xo10.vcm))) > 10
  echo error: the output common mode of offset cell 10 is not at vcm
end
print offset_mv_10
let offset_mv_11 = 1000*(v(xo11.inp)-v(xo11.inn))
if abs(1000*(0.5*(v(xo11.outp)+v(xo11.outn))-v(xo11.vcm))) > 10
  echo error: the output common mode of offset cell 11 is not at vcm
end
print offset_mv_11
let offset_mv_12 = 1000*(v(xo12.inp)-v(xo12.inn))
if abs(1000*(0.5*(v(xo12.outp)+v(xo12.outn))-v(xo12.vcm))) > 10
  echo error: the output common mode of offset cell 12 is not at vcm
end
print offset_mv_12
let offset_mv_13 = 1000*(v(xo13.inp)-v(xo13.inn))
if abs(1000*(0.5*(v(xo13.outp)+v(xo13.outn))-v(xo13.vcm))) > 10
  echo error: the output common mode of offset cell 13 is not at vcm
end
print offset_mv_13
let offset_mv_14 = 1000*(v(xo14.inp)-v(xo14.inn))
if abs(1000*(0.5*(v(xo14.outp)+v(xo14.outn))-v(xo14.vcm))) > 10
  echo error: the output common mode of offset cell 14 is not at vcm
end
print offset_mv_14
let offset_mv_15 = 1000*(v(xo15.inp)-v(xo15.inn))
if abs(1000*(0.5*(v(xo15.outp)+v(xo15.outn))-v(xo15.vcm))) > 10
  echo error: the output common mode of offset cell 15 is not at vcm
end
print offset_mv_15
let offset_mv_16 = 1000*(v(xo16.inp)-v(xo16.inn))
if abs(1000*(0.5*(v(xo16.outp)+v(xo16.outn))-v(xo16.vcm))) > 10
  echo error: the output common mode of offset cell 16 is not at vcm
end
print offset_mv_16

* each unit's capacitance from its meter current
ac lin 1 100k 100k
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64
  let unit_ff_$k = 1e15*imag(i(vu$k))/(2*pi*100e3)
  print unit_ff_$k
end
.endc

.end
