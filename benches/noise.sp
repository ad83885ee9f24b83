arete-ref noise: output noise density of vref, supply as input
.param vdd=1.2 sel=0
.include $ROOT/cells/arete_ref.sp

vsup vdd 0 dc {vdd} ac 1
ren vdd en 10k
esel sel_src 0 vdd 0 {sel}
rsel sel_src sel 10k
xdut vdd 0 en sel vref arete_ref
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
