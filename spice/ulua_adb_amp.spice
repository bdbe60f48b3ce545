* ulua_adb_amp: the OTA with a delay block's own Miller capacitors

* cadd is the added capacitance per side in fF
.subckt ulua_adb_amp inp inn outp outn cmc vbp vbn vdd vss cadd=1000
.param side={sqrt(cadd/2)-0.15}
xota inp inn outp outn o1p o1n cmc vbp vbn vdd vss ulua_ota

* nulling resistors and added capacitors, bottom plate on the output
xr1 o1p zp vss sky130_fd_pr__res_high_po w=0.35 l=3 mult=1 m=1
xr2 o1n zn vss sky130_fd_pr__res_high_po w=0.35 l=3 mult=1 m=1
xc1 zp outp sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mf=1 m=1
xc2 zn outn sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mf=1 m=1

* bottom-plate estimate, 5 % of the added capacitors, which no layout draws yet; the OTA's
* own 1.5 pF and their plates are in its extraction
cbp outp vss {0.05*cadd*1e-15}
cbn outn vss {0.05*cadd*1e-15}
.ends
