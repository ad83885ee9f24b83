arete-ref trim settling: a 16-code step of the select lines, then vref to its new value
.param vdd=1.2 sel=1
.include $ROOT/cells/arete_ref.sp

vsup vdd 0 dc {vdd}
een en_src 0 vdd 0 1
ren en_src en 10k
esel sel_src 0 vdd 0 {sel}
rsel sel_src sel 10k
xdut vdd 0 en sel vref
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ arete_ref
cload vref 0 1p
.include $ROOT/benches/trim_step_code.sp
.param code=8 code2=24 tstep=20u

.include $ROOT/benches/live_state.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let vr1 = v(xdut.xcore.xptat.ns)
echo "vref_dc = $&v(vref)" > settle_op.txt
echo "vr1_dc = $&vr1" >> settle_op.txt

save vref tap8 tap24
* gmin stays on every internal node of the kit's compiled resistors in a transient, and at
* the default 1e-12 S the 358 units of r3 lose 0.4 nA at 70 c, so the record would end
* 0.1 % below the operating point; the operating points keep the default, which converges
option gmin=1e-15
tran 0.1u 240u 0 0.2u
wrdata settle.dat vref tap8 tap24

* the operating point at the new code, which the record must end on
option gmin=1e-12
alterparam code = 24
reset
op
echo "vref_new_dc = $&v(vref)" >> settle_op.txt
.endc
.end
