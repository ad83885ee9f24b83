arete-ref sum_out alone: the sum of its two copies against ideal references
.param vdd=1.2 iptat=94n intc=104n ibias=42n vtop=0.721
.include $ROOT/cells/sum_out.sp

vsup vdd 0 dc {vdd}

* diode-connected replicas of mp1 with mpc1, mp3 with mpc3 and the mpb1 stack, fed by
* the currents of the tt operating point
xr1a r1a pg vdd vdd sg13_lv_pmos w=4u l=8u
xr1b r1 pg r1a vdd sg13_lv_pmos w=4u l=8u
xrc1 pg pcas r1 vdd sg13_lv_pmos w=4u l=2u
iptat pg 0 dc {iptat}

xr3a r3a gn vdd vdd sg13_lv_pmos w=4u l=8u
xr3b r3 gn r3a vdd sg13_lv_pmos w=4u l=8u
xrc3 gn pcas r3 vdd sg13_lv_pmos w=4u l=2u
intc gn 0 dc {intc}

xrba rba pcas vdd vdd sg13_lv_pmos w=1u l=10u
xrbb rbb pcas rba vdd sg13_lv_pmos w=1u l=10u
xrbc rbc pcas rbb vdd sg13_lv_pmos w=1u l=10u
xrbd rbd pcas rbc vdd sg13_lv_pmos w=1u l=10u
xrbe rbe pcas rbd vdd sg13_lv_pmos w=1u l=10u
xrbf pcas pcas rbe vdd sg13_lv_pmos w=1u l=10u
ibias pcas 0 dc {ibias}

* top held where r3 puts it with the 0.6 v tap at 0.6 v (123.75 of 103 units)
vtop top 0 dc {vtop}
xdut vdd 0 pg pcas gn top sum_out

.control
op
let itop = i(vtop)
let copy_err_pct = (itop / (@iptat[dc] + @intc[dc]) - 1) * 100
let itop_na = itop * 1e9
echo "itop_na = $&itop_na"
echo "copy_err_pct = $&copy_err_pct"
print v(pg) v(gn) v(pcas)
.endc
.end
