arete-ref vref: live dc point, temperature and supply sweeps
.param vdd=1.2 sel=0
.include $ROOT/cells/arete_ref.sp

vsup vdd 0 dc {vdd}

* pins follow the supply through the sweeps
een en_src 0 vdd 0 1
ren en_src en 10k
esel sel_src 0 vdd 0 {sel}
rsel sel_src sel 10k
xdut vdd 0 en sel vref
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ arete_ref
.include $ROOT/benches/trim_code.sp
cload vref 0 1p

.include $ROOT/benches/live_state_0c.sp

* a 1e14 ohm shunt on every node, 6 fa at 0.6 v, because with the trim ladder one tt
* sample solved the first point of a sweep with the ntc branch half off (0.466 v) and
* left it at the next point; it moves vref by 13 uv
.option rshunt=1e14

* reltol 1e-6, because newton from the nodesets stopped the first point of a sweep up to
* 12 uv short at 1e-4 and 7 uv short at 1e-5 (ff_hot with wcs passives, 0 c), and the
* supply sweep's later points carried up to 10 uv at 1e-4
.option reltol=1e-6

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* each sweep starts from a reset circuit at its own supply, and solves its first point
* afresh. started from the end of the sweep before (70 c, another supply), some mismatch
* samples fell back to a transient operating point, which hung or settled in a false
* state with the ntc branch half off
* alterparam sets the supply, so that the nodesets follow it

* box at the corner supply and at both supply ends
dc temp 0 70 5
let vr1 = v(xdut.xcore.xptat.ns)
wrdata temp_mid.dat vref vr1

* a corner at a supply end has already swept that end, and its sweep is written twice
let at_low = abs(v(vdd)[0] - 1.08) lt 1e-6
let at_high = abs(v(vdd)[0] - 1.32) lt 1e-6
set at_low = $&at_low
set at_high = $&at_high
if $at_low
  wrdata temp_lo.dat vref vr1
end
if $at_high
  wrdata temp_hi.dat vref vr1
end

if $at_low = 0
  alterparam vdd = 1.08
  reset
  dc temp 0 70 5
  let vr1 = v(xdut.xcore.xptat.ns)
  wrdata temp_lo.dat vref vr1
end

if $at_high = 0
  alterparam vdd = 1.32
  reset
  dc temp 0 70 5
  let vr1 = v(xdut.xcore.xptat.ns)
  wrdata temp_hi.dat vref vr1
end

* line at the corner temperature
alterparam vdd = 1.08
reset
dc vsup 1.08 1.32 0.04
let vr1 = v(xdut.xcore.xptat.ns)
wrdata supply.dat vref vr1
.endc
.end
