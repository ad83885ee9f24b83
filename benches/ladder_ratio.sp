arete-ref trim ladder alone: each tap's height in R3 units at the reset code
.param vdd=1.2
.include $ROOT/cells/trim_ladder.sp

vsup vdd 0 dc {vdd}

* the summed branch current into the top, and the tap select at either level
itop0 vdd top0 dc 225n
itop1 vdd top1 dc 225n
xlow vdd 0 vdd top0 0 vref0
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ trim_ladder
xhigh vdd 0 vdd top1 vdd vref1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ trim_ladder
.include $ROOT/benches/trim_code.sp

.control
op
let units_low = 123.75 * v(vref0) / v(top0)
let units_high = 123.75 * v(vref1) / v(top1)
echo "units_low = $&units_low"
echo "units_high = $&units_high"
.endc
.end
