arete-ref trim: vref at each tap's code found, over temperature and supply
.include $HEADER
.include $NETLIST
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
.include $ROOT/benches/trim_code.sp
.param sel=0 code=16 search_temp=27
.include $ROOT/benches/live_state.sp

* codes found by the search at the 0.6 V and 0.7 V taps
.param code0=16 code1=16

* values for the control block
.csparam code0={code0}
.csparam code1={code1}
.csparam search_temp={search_temp}
.csparam vdd_corner={vdd}

* tap, code and supply are set by alter after a reset before every analysis. without the
* reset, the extracted q1's thermal node carried its state from one analysis into the next,
* and searches at 17 c and 37 c lost the operating point or settled in a false state
* (V(R1) 0.106 V against 0.056 V) in 5 to 11 of 60 samples
* a 1e14 ohm shunt on every node, as in the vref bench: without it the first point of a
* sweep at 0 C and 1.08 V at ff with wcs passives found a singular matrix at a dummy
* unit of R2 and no operating point (sample 14 of the crossed trim run on af08a08)
.option rshunt=1e14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "" > found.txt

* 0.6 V tap
alter vsup dc = vdd_corner
alter esel gain = 0
alter vcode dc = code0
dc temp $&search_temp $&search_temp 1
let vr1 = v(xdut.xcore.xptat.ns)
let point = v(xdut.xcore.xtrim.w0_$&code0)
echo "vref0 = $&vref" >> found.txt
echo "vr10 = $&vr1" >> found.txt
echo "point0 = $&point" >> found.txt

reset
alter esel gain = 0
alter vcode dc = code0
alter vsup dc = 1.08
dc temp 0 70 17.5
let vr1 = v(xdut.xcore.xptat.ns)
wrdata tap0_lo.dat vref vr1

reset
alter esel gain = 0
alter vcode dc = code0
alter vsup dc = 1.32
dc temp 0 70 17.5
let vr1 = v(xdut.xcore.xptat.ns)
wrdata tap0_hi.dat vref vr1

* 0.7 V tap, whose last point is the top of r3
reset
alter vsup dc = vdd_corner
alter esel gain = 1
alter vcode dc = code1
dc temp $&search_temp $&search_temp 1
let vr1 = v(xdut.xcore.xptat.ns)
if code1 = 31
  let point = v(xdut.xcore.top)
else
  let point = v(xdut.xcore.xtrim.w1_$&code1)
end
echo "vref1 = $&vref" >> found.txt
echo "vr11 = $&vr1" >> found.txt
echo "point1 = $&point" >> found.txt

reset
alter esel gain = 1
alter vcode dc = code1
alter vsup dc = 1.08
dc temp 0 70 17.5
let vr1 = v(xdut.xcore.xptat.ns)
wrdata tap1_lo.dat vref vr1

reset
alter esel gain = 1
alter vcode dc = code1
alter vsup dc = 1.32
dc temp 0 70 17.5
let vr1 = v(xdut.xcore.xptat.ns)
wrdata tap1_hi.dat vref vr1
.endc
.end
