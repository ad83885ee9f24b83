.subckt arete_ref vdd vss en sel vref
xcore vdd vss en sel vref gn gn vdd arete_ref_core
.ends arete_ref

* the ota output (go) and the start-up's supply (vdd_start) are brought out
* for the loop and supply-current benches, and tied in arete_ref
.subckt arete_ref_core vdd vss en sel vref go gn vdd_start
xptat vdd vss pg pcas ncas ng dc2 sb1 ptat_gen
xntc vdd vss pg pcas ng go gn vbe vr2 ntc_gen
xsum vdd vss pg pcas gn sel vref sum_out
xstart vdd_start vss en pg ncas gn vr2 startup
xoff vdd vss en pg pcas ncas ng gn dc2 sb1 pwrdn
.ends arete_ref_core
