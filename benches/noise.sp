arete-ref noise: output noise density of vref, supply as input
.param vdd=1.2 sel=0
.include $ROOT/cells/arete_ref.sp

vsup vdd 0 dc {vdd} ac 1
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
echo "vref_dc = $&v(vref)" > noise_op.txt
echo "vr1_dc = $&vr1" >> noise_op.txt

noise v(vref) vsup dec 10 0.1 1meg
setplot noise1
wrdata noise.dat onoise_spectrum

.endc
.end
