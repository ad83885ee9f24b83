.subckt arete_ref vdd vss en sel vref
xptat vdd vss pg pcas ncas ng ptat_gen
xntc vdd vss pg pcas ng gn vbe ntc_gen
xsum vdd vss pg pcas gn sel vref sum_out
xstart vdd vss en pg ng gn vbe startup
xoff vdd vss en pg pcas ncas ng gn vref pwrdn
.ends arete_ref
