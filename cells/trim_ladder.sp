.include rhigh_strings.sp
.include trim_mux.sp

.subckt trim_ladder vdd vss en top sel vref
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31

* r3, both trim windows in one ladder
xr3 top vss
+ w0_0 w0_1 w0_2 w0_3 w0_4 w0_5 w0_6 w0_7 w0_8 w0_9 w0_10 w0_11 w0_12 w0_13 w0_14 w0_15 w0_16 w0_17 w0_18 w0_19 w0_20 w0_21 w0_22 w0_23 w0_24 w0_25 w0_26 w0_27 w0_28 w0_29 w0_30 w0_31
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9 w1_10 w1_11 w1_12 w1_13 w1_14 w1_15 w1_16 w1_17 w1_18 w1_19 w1_20 w1_21 w1_22 w1_23 w1_24 w1_25 w1_26 w1_27 w1_28 w1_29 w1_30
+ vss r3_ladder

* one-hot trim point of each window
xmux vdd vss en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ w0_0 w0_1 w0_2 w0_3 w0_4 w0_5 w0_6 w0_7 w0_8 w0_9 w0_10 w0_11 w0_12 w0_13 w0_14 w0_15 w0_16 w0_17 w0_18 w0_19 w0_20 w0_21 w0_22 w0_23 w0_24 w0_25 w0_26 w0_27 w0_28 w0_29 w0_30 w0_31
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9 w1_10 w1_11 w1_12 w1_13 w1_14 w1_15 w1_16 w1_17 w1_18 w1_19 w1_20 w1_21 w1_22 w1_23 w1_24 w1_25 w1_26 w1_27 w1_28 w1_29 w1_30 top
+ tap_low tap_high trim_mux

* tap select
* minimum-size logic, the taps carry no dc current into vref's gate load
xmpsi selb sel vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmnsi selb sel vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnth vref sel tap_high vss sg13_lv_nmos w=0.5u l=0.5u
xmpth vref selb tap_high vdd sg13_lv_pmos w=0.5u l=0.5u
xmntl vref selb tap_low vss sg13_lv_nmos w=0.5u l=0.5u
xmptl vref sel tap_low vdd sg13_lv_pmos w=0.5u l=0.5u

.ends trim_ladder
