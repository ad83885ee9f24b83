arete-ref trim steps: vref at every code through the mux
.param vdd=1.2 sel=0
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

.include $ROOT/benches/live_state.sp

.control
echo "" > steps.txt

* one operating point a code, set by vcode: a dc sweep of the code stalled at some
* corners, where each operating point alone converges
let code = 0
while code < 32
  alter vcode dc = $&code
  op
  let vr1 = v(xdut.xcore.xptat.ns)
  echo "vref$&code = $&v(vref)" >> steps.txt
  echo "vr1_$&code = $&vr1" >> steps.txt
  let code = code + 1
end
.endc
.end
