arete-ref loop: ota loop broken at gn for ac by a two-run injection probe, closed at dc
.param vdd=1.2 sel=0
.include $ROOT/cells/arete_ref.sp

vsup vdd 0 dc {vdd}
ren vdd en 10k
esel sel_src 0 vdd 0 {sel}
rsel sel_src sel 10k
xdut vdd 0 en sel vref go gn vdd
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ arete_ref_core
.include $ROOT/benches/trim_code.sp
cload vref 0 1p

* probe between the ota output (go) and the mirror gates (gn)
vprobe gn go dc 0 ac 1
iprobe 0 gn dc 0 ac 0

.nodeset v(xdut.pg)={vdd-0.45} v(gn)={vdd-0.45} v(go)={vdd-0.45} v(xdut.ng)=0.15
.nodeset v(xdut.vbe)=0.65 v(xdut.pcas)={vdd-0.75} v(xdut.ncas)=0.35 v(xdut.vr2)=0.62

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let vr1 = v(xdut.xptat.ns)
echo "vref_dc = $&v(vref)" > loop_op.txt
echo "vr1_dc = $&vr1" >> loop_op.txt

* voltage injection, then current injection
ac dec 20 1 100meg
let v_volt = v(gn)
let i_volt = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 100meg
let v_curr = v(gn)
let i_curr = i(vprobe)

* loop gain after Tian, positive for negative feedback
let det = ac1.i_volt * v_curr - ac1.v_volt * i_curr
let t = -1 / (1 - 1 / (2 * det + ac1.v_volt + i_curr))
let t_re = real(t)
let t_im = imag(t)
wrdata loop.dat t_re t_im
.endc
.end
