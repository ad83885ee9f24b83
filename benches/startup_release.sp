arete-ref startup alone: injection while pg is dead, then its current once the loops are live
.param vdd=1.2 iptat=94n intc=104n vncas2=0.7
.include $ROOT/cells/startup.sp

vsup vdd 0 dc {vdd}
vstart vdd_start vdd dc 0
ven en_src 0 pulse(0 {vdd} 10u 1u 1u 1 2)
ren en_src en 10k

* live levels from diode-connected references: a replica of mp1 with mpc1 for pg, four
* npn13G2 for v(r2), which sits near v_be once the ntc loop holds
xr1a r1a pgref vdd vdd sg13_lv_pmos w=4u l=8u
xr1b r1 pgref r1a vdd sg13_lv_pmos w=4u l=8u
xrc1 pgref pcasref r1 vdd sg13_lv_pmos w=4u l=2u
iptat pgref 0 dc {iptat}
vpcas vdd pcasref dc 0.55
xqa vbe vbe 0 0 npn13G2 selft=0
xqb vbe vbe 0 0 npn13G2 selft=0
xqc vbe vbe 0 0 npn13G2 selft=0
xqd vbe vbe 0 0 npn13G2 selft=0
intc vdd vbe dc {intc}

* pg at vdd and v(r2) at zero until 40 us, the dead state, then both live within 2 us
bpg pg 0 v = v(vdd) - (v(vdd) - v(pgref)) * min(max((time - 40u) / 2u, 0), 1)
bvr2 vr2 0 v = v(vbe) * min(max((time - 40u) / 2u, 0), 1)
egn gn 0 pg 0 1
* ncas2 at its live level at ss_cold (0.68 V); the injection falls as the stack rises
vncas2 ncas2 0 dc {vncas2}

xdut vdd_start 0 en pg ncas2 gn vr2 startup

.control
save vstart#branch vncas2#branch pg vr2
tran 0.1u 200u 0 0.5u
meas tran inject avg i(vncas2) from=25u to=35u
meas tran ilive avg i(vstart) from=180u to=200u
let inject_na = inject * 1e9
let istart_live_na = -ilive * 1e9
echo "inject_na = $&inject_na"
echo "istart_live_na = $&istart_live_na"
.endc
.end
