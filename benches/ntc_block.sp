arete-ref ntc generator alone: ota offset and i_ntc at the operating point, biased by the ptat core
.param vdd=1.2
.include $ROOT/cells/ptat_gen.sp
.include $ROOT/cells/ntc_gen.sp

vsup vdd 0 dc {vdd}
vntc vdd_ntc 0 dc {vdd}

* the core as in its own bench, go and gn joined as in the macro
xcore vdd 0 pg pcas ncas ng pg 0 ncas2 ptat_gen
xdut vdd_ntc 0 pg pcas ng go go vbe vr2 ntc_gen

* i_ntc read from a copy of r2 held at v(r2)
ecopy r2_copy 0 vr2 0 1
vcopy r2_copy r2_sense dc 0
xr2copy r2_sense 0 0 r2_string

* both loops also rest at zero current: start from the live state
.nodeset v(pg)={vdd-0.45} v(go)={vdd-0.45} v(ng)=0.15 v(ncas)=0.35 v(pcas)={vdd-0.75}
.nodeset v(vbe)=0.65 v(vr2)=0.62

.control
save vntc#branch vcopy#branch vr2 vbe go ng pg
op
let offset = v(vr2) - v(vbe)
let i_ntc = i(vcopy)
let idd = -i(vntc)
print v(vr2) v(vbe) offset i_ntc idd v(go) v(ng)
if i_ntc < 20e-9
  echo "ntc branch dead: i_ntc $&i_ntc A"
else
  let offset_mv = offset * 1000
  let offset_share_pct = 0.55 * offset / v(vbe) * 100
  let i_ntc_na = i_ntc * 1e9
  let idd_na = idd * 1e9
  echo "offset_mv = $&offset_mv"
  echo "offset_share_pct = $&offset_share_pct"
  echo "i_ntc_na = $&i_ntc_na"
  echo "idd_na = $&idd_na"
end
.endc
.end
