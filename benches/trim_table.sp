arete-ref trim: trim points of both windows at the search temperature
.include $HEADER
.include $NETLIST
.include $ROOT/cells/arete_ref.sp

* the reference as the radio wires it, its select lines from a static code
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
.csparam search_temp={search_temp}
.include $ROOT/benches/live_state.sp

* the mux carries no dc current, so one operating point gives every trim point of both
* windows, which is the vref that each code would select at each tap
* a 1e14 ohm shunt on every node, as in the vref bench: without it the first point of a
* sweep at 0 C and 1.08 V at ff with wcs passives found a singular matrix at a dummy
* unit of R2 and no operating point (sample 14 of the crossed trim run on af08a08)
.option rshunt=1e14

.control
set num_threads=1
dc temp $&search_temp $&search_temp 1
let vr1 = v(xdut.xcore.xptat.ns)
echo "vr1 = $&vr1" > table.txt

let code = 0
while code < 32
  let point = v(xdut.xcore.xtrim.w0_$&code)
  echo "p0_$&code = $&point" >> table.txt
  let code = code + 1
end

* the top of r3 is the last point of the upper window
let code = 0
while code < 31
  let point = v(xdut.xcore.xtrim.w1_$&code)
  echo "p1_$&code = $&point" >> table.txt
  let code = code + 1
end
let point = v(xdut.xcore.top)
echo "p1_31 = $&point" >> table.txt
.endc
.end
