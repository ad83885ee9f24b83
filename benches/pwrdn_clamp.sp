arete-ref pwrdn alone: clamped nodes against their rails while powered down
.param vdd=1.2 ileak=10n
.include $ROOT/cells/pwrdn.sp

vsup vdd 0 dc {vdd}
ven en_src 0 dc 0
ren en_src en 10k

* each clamped node pulled off its rail by the power-down budget at tt
ipg pg 0 dc {ileak}
ipcas pcas 0 dc {ileak}
ign gn 0 dc {ileak}
ing vdd ng dc {ileak}
incas vdd ncas dc {ileak}

* mn2's branch and mnb1's return, open while powered down, on their live levels
vdc2 dc2 0 dc 0.3
vsb1 sb1 0 dc 0.05

xdut vdd 0 en pg pcas ncas ng gn dc2 sb1 pwrdn

.control
op
let high = max(v(vdd) - v(pg), max(v(vdd) - v(pcas), v(vdd) - v(gn)))
let low = max(v(ng), v(ncas))
let clamp_mv = max(high, low) * 1000
echo "clamp_mv = $&clamp_mv"
print v(vdd)-v(pg) v(vdd)-v(pcas) v(vdd)-v(gn) v(ng) v(ncas) i(vdc2) i(vsb1)
.endc
.end
