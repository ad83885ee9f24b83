arete-ref idd: enabled and settled, then powered down
.param vdd=1.2 sel=0
.include $ROOT/cells/arete_ref.sp

* the supply ramps up from 0 V in 2 us, so that the run starts from the trivial point:
* at ff_hot no operating point was found with the supply up and en low, where the
* extracted Q1's self-heating network sees no current
vsup vdd 0 pwl(0 0 2u {vdd})
ven en_src 0 pulse(0 {vdd} 10u 1u 1u 300u 1)
ren en_src en 10k
esel sel_src 0 vdd 0 {sel}
rsel sel_src sel 10k

* start-up supply through its own ammeter
vstart vdd_start vdd dc 0
xdut vdd 0 en sel vref gn gn vdd_start
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ arete_ref_core
.include $ROOT/benches/trim_code.sp
cload vref 0 1p

.control
save vref xdut.xptat.ns vsup#branch vstart#branch
tran 0.2u 460u 0 0.5u

meas tran idd_on avg i(vsup) from=250u to=300u
meas tran istart_on avg i(vstart) from=250u to=300u
meas tran vref_on find v(vref) at=300u
meas tran vr1_on find v(xdut.xptat.ns) at=300u
meas tran idd_off avg i(vsup) from=410u to=460u
meas tran vref_off find v(vref) at=460u

echo "idd_on_a = $&idd_on" > idd.txt
echo "istart_on_a = $&istart_on" >> idd.txt
echo "vref_on = $&vref_on" >> idd.txt
echo "vr1_on = $&vr1_on" >> idd.txt
echo "idd_off_a = $&idd_off" >> idd.txt
echo "vref_off = $&vref_off" >> idd.txt
.endc
.end
