arete-ref trim: trim_ctrl driving the reference through a wake, a search and a restore
.include $HEADER
.include $NETLIST
.include $ROOT/cells/arete_ref.sp

* trim_ctrl in icarus through d_cosim drives the mux of the whole reference: wake with
* the reset code, a search against the controller's comparison, the code stored when done
* rises, then power-down, a reset of the logic, a restore by load and a second wake
.param target=0.6
.param t_rst_up=5u t_en_up=20u t_start=150u t_en_down=380u t_rst_down=385u
.param t_rst_up2=395u t_load=400u t_en_up2=410u t_stop=650u t_edge=1n t_pulse=30n
.csparam t_stop={t_stop}

* the compiled logic sits beside the deck, because ngspice lowercases the model line and
* with it any path in sim_args
.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_ctrl.vvp"]
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model clock d_osc cntl_array=[-1 1] freq_array=[50meg 50meg]
.model store d_dff

vsup vdd 0 dc {vdd}
ven en_src 0 pwl(0 0 {t_en_up} 0 {t_en_up+t_edge} {vdd} {t_en_down} {vdd} {t_en_down+t_edge} 0
+ {t_en_up2} 0 {t_en_up2+t_edge} {vdd})
ren en_src en 10k
rsel sel 0 10k
xdut vdd 0 en sel vref
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ arete_ref
cload vref 0 1p

* the radio controller: clock, reset, start and load pulses, its comparison of vref
* against the target, and the code it stores when done rises
aclock 0 clk clock
vrst rst_src 0 pwl(0 0 {t_rst_up} 0 {t_rst_up+t_edge} {vdd} {t_rst_down} {vdd}
+ {t_rst_down+t_edge} 0 {t_rst_up2} 0 {t_rst_up2+t_edge} {vdd})
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+t_edge} {vdd} {t_start+t_pulse} {vdd}
+ {t_start+t_pulse+t_edge} 0)
vload load_src 0 pwl(0 0 {t_load} 0 {t_load+t_edge} {vdd} {t_load+t_pulse} {vdd}
+ {t_load+t_pulse+t_edge} 0)
bcompare above_src 0 v = {vdd} * (0.5 + 0.5 * tanh((v(vref) - {target}) / 20u))
abridge [rst_src start_src load_src above_src] [rst_n start load above] to_digital
astore4 code4 done zero zero stored4 stored4b store
astore3 code3 done zero zero stored3 stored3b store
astore2 code2 done zero zero stored2 stored2b store
astore1 code1 done zero zero stored1 stored1b store
astore0 code0 done zero zero stored0 stored0b store
azero zero pulldown
.model pulldown d_pulldown

atrim [clk rst_n load stored4 stored3 stored2 stored1 stored0 start above]
+ [busy done code4 code3 code2 code1 code0 $TAP_BITS] trim_logic

* select lines through the logic's output resistance
atap [$TAP_BITS] [$TAP_OUTPUTS] to_analog
$TAP_RESISTORS
astate [busy done code4 code3 code2 code1 code0] [busy_a done_a code4_a code3_a code2_a code1_a code0_a] to_analog

.include $ROOT/benches/live_state.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vref en busy_a done_a code4_a code3_a code2_a code1_a code0_a
* gmin stays on every internal node of the kit's compiled resistors in a transient, and at
* the default 1e-12 S the 358 units of r3 lose 0.4 nA at 70 c, so the record would end
* 0.1 % below the operating point; the operating points keep the default, which converges
option gmin=1e-15
tran 0.1u $&t_stop 0 0.2u

* event breakpoints repeat time points, so the record goes out on an even grid
linearize vref en busy_a done_a code4_a code3_a code2_a code1_a code0_a
wrdata mixed.dat vref en busy_a done_a code4_a code3_a code2_a code1_a code0_a
.endc
.end
