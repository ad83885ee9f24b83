.include ptat_gen.sp
.include ntc_gen.sp
.include sum_out.sp
.include trim_ladder.sp
.include startup.sp
.include pwrdn.sp

.subckt arete_ref vdd vss en sel vref
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
xcore vdd vss en sel vref gn gn vdd
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ arete_ref_core
.ends arete_ref

* the ota output (go) and the start-up's supply (vdd_start) are brought out
* for the loop and supply-current benches, and tied in arete_ref
.subckt arete_ref_core vdd vss en sel vref go gn vdd_start
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
xptat vdd vss pg pcas ncas ng dc2 sb1 ncas2 ptat_gen
xntc vdd vss pg pcas ng go gn vbe vr2 ntc_gen
xsum vdd vss pg pcas gn top sum_out
xtrim vdd vss en top sel vref
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ trim_ladder
xstart vdd_start vss en pg ncas2 gn vr2 startup
xoff vdd vss en pg pcas ncas ng gn dc2 sb1 pwrdn
.ends arete_ref_core
