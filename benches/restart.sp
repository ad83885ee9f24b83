arete-ref restart: settled, supply dropped to 0 V for 2 us, ramped again in 10 us
.param vdd=1.2 sel=0
.include $ROOT/cells/arete_ref.sp

* the start-up nodes keep charge through a short drop
vsup vdd 0 dc {vdd} pwl(0 0 5u 0 15u {vdd} 200u {vdd} 201u 0 203u 0 213u {vdd})
ren vdd en 10k
esel sel_src 0 vdd 0 {sel}
rsel sel_src sel 10k
xdut vdd 0 en sel vref
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ arete_ref
.include $ROOT/benches/trim_code.sp
cload vref 0 1p

.include $ROOT/benches/live_state.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let vr1 = v(xdut.xcore.xptat.ns)
echo "vref_dc = $&v(vref)" > restart_op.txt
echo "vr1_dc = $&vr1" >> restart_op.txt

save vref vdd xdut.xcore.xptat.ns
* gmin stays on every internal node of the kit's compiled resistors in a transient, and at
* the default 1e-12 S the 358 units of r3 lose 0.4 nA at 70 c, so the record would end
* 0.1 % below the operating point; the operating points keep the default, which converges
option gmin=1e-15
tran 0.2u 660u 0 0.5u
let vr1 = v(xdut.xcore.xptat.ns)
wrdata restart.dat vref vdd vr1
.endc
.end
