arete-ref ptat core alone: v(r1) and supply current at the operating point
.param vdd=1.2
.include $ROOT/cells/ptat_gen.sp

vsup vdd 0 dc {vdd}

* mn2's cascode returned straight to the mirror and mnb1 to ground, as pwrdn does when enabled
xdut vdd 0 pg pcas ncas ng pg 0 ncas2 ptat_gen

* the core also rests at zero current: start from the live state
.nodeset v(ng)=0.15 v(ncas)=0.35

.control
save vsup#branch xdut.ns ng pg
op
let vr1 = v(xdut.ns)
let idd = -i(vsup)
print vr1 idd v(ng) v(pg)
if idd < 100e-9
  echo "core dead: supply current $&idd A"
else
  let vr1_mv = vr1 * 1000
  let idd_na = idd * 1e9
  echo "vr1_mv = $&vr1_mv"
  echo "idd_na = $&idd_na"
end
.endc
.end
