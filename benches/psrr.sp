arete-ref psrr: supply to vref at 1 kHz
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
op
let vr1 = v(xdut.xcore.xptat.ns)
echo "vref_dc = $&v(vref)" > psrr.txt
echo "vr1_dc = $&vr1" >> psrr.txt

ac lin 1 1k 1k
let gain = mag(v(vref))
echo "gain_1khz = $&gain" >> psrr.txt

* the curve for the datasheet
set wr_singlescale
set wr_vecnames
ac dec 10 1 10meg
let gain = mag(v(vref))
wrdata psrr_sweep.dat gain
.endc
.end
