* ulua-fourfold OTA input-referred offset in differential unity feedback

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp vbn cmref vcm vcm_pin vcmi vtrim_p vtrim_n vdd 0 ulua_bias
xota inp inn outp outn o1p o1n cmc vbp vbn vdd 0 ulua_ota

* flip-around feedback, inputs around vcmi
binp inp 0 v=v(vcmi)-0.5*(v(outp)-v(outn))
binn inn 0 v=v(vcmi)+0.5*(v(outp)-v(outn))

* output common mode held at vcm
bcmc cmc 0 v=v(cmref)+100*(0.5*(v(outp)+v(outn))-v(vcm))

.control
op

* the input that nulls the output, within the OTA's 1/A
let offset_mv = 1000*(v(inp)-v(inn))
let cm_error_mv = 1000*(0.5*(v(outp)+v(outn))-v(vcm))
if abs(cm_error_mv) > 10
  echo "error: the output common mode is not at vcm"
else
  print offset_mv
end
.endc

.end
