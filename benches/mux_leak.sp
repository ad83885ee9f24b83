arete-ref mux leakage: off trim switches into each window's output
.param vdd=1.2 code=0

vsup vdd 0 dc {vdd}
.include $ROOT/cells/trim_mux.sp
.include $ROOT/benches/trim_code.sp

* trim points at their nominal heights
vw0_0 w0_0 0 dc {0.6 * (1 + (0 - 16) * 0.25 / 101)}
vw0_1 w0_1 0 dc {0.6 * (1 + (1 - 16) * 0.25 / 101)}
vw0_2 w0_2 0 dc {0.6 * (1 + (2 - 16) * 0.25 / 101)}
vw0_3 w0_3 0 dc {0.6 * (1 + (3 - 16) * 0.25 / 101)}
vw0_4 w0_4 0 dc {0.6 * (1 + (4 - 16) * 0.25 / 101)}
vw0_5 w0_5 0 dc {0.6 * (1 + (5 - 16) * 0.25 / 101)}
vw0_6 w0_6 0 dc {0.6 * (1 + (6 - 16) * 0.25 / 101)}
vw0_7 w0_7 0 dc {0.6 * (1 + (7 - 16) * 0.25 / 101)}
vw0_8 w0_8 0 dc {0.6 * (1 + (8 - 16) * 0.25 / 101)}
vw0_9 w0_9 0 dc {0.6 * (1 + (9 - 16) * 0.25 / 101)}
vw0_10 w0_10 0 dc {0.6 * (1 + (10 - 16) * 0.25 / 101)}
vw0_11 w0_11 0 dc {0.6 * (1 + (11 - 16) * 0.25 / 101)}
vw0_12 w0_12 0 dc {0.6 * (1 + (12 - 16) * 0.25 / 101)}
vw0_13 w0_13 0 dc {0.6 * (1 + (13 - 16) * 0.25 / 101)}
vw0_14 w0_14 0 dc {0.6 * (1 + (14 - 16) * 0.25 / 101)}
vw0_15 w0_15 0 dc {0.6 * (1 + (15 - 16) * 0.25 / 101)}
vw0_16 w0_16 0 dc {0.6 * (1 + (16 - 16) * 0.25 / 101)}
vw0_17 w0_17 0 dc {0.6 * (1 + (17 - 16) * 0.25 / 101)}
vw0_18 w0_18 0 dc {0.6 * (1 + (18 - 16) * 0.25 / 101)}
vw0_19 w0_19 0 dc {0.6 * (1 + (19 - 16) * 0.25 / 101)}
vw0_20 w0_20 0 dc {0.6 * (1 + (20 - 16) * 0.25 / 101)}
vw0_21 w0_21 0 dc {0.6 * (1 + (21 - 16) * 0.25 / 101)}
vw0_22 w0_22 0 dc {0.6 * (1 + (22 - 16) * 0.25 / 101)}
vw0_23 w0_23 0 dc {0.6 * (1 + (23 - 16) * 0.25 / 101)}
vw0_24 w0_24 0 dc {0.6 * (1 + (24 - 16) * 0.25 / 101)}
vw0_25 w0_25 0 dc {0.6 * (1 + (25 - 16) * 0.25 / 101)}
vw0_26 w0_26 0 dc {0.6 * (1 + (26 - 16) * 0.25 / 101)}
vw0_27 w0_27 0 dc {0.6 * (1 + (27 - 16) * 0.25 / 101)}
vw0_28 w0_28 0 dc {0.6 * (1 + (28 - 16) * 0.25 / 101)}
vw0_29 w0_29 0 dc {0.6 * (1 + (29 - 16) * 0.25 / 101)}
vw0_30 w0_30 0 dc {0.6 * (1 + (30 - 16) * 0.25 / 101)}
vw0_31 w0_31 0 dc {0.6 * (1 + (31 - 16) * 0.25 / 101)}
vw1_0 w1_0 0 dc {0.7 * (1 + (0 - 16) * 0.25 / 118)}
vw1_1 w1_1 0 dc {0.7 * (1 + (1 - 16) * 0.25 / 118)}
vw1_2 w1_2 0 dc {0.7 * (1 + (2 - 16) * 0.25 / 118)}
vw1_3 w1_3 0 dc {0.7 * (1 + (3 - 16) * 0.25 / 118)}
vw1_4 w1_4 0 dc {0.7 * (1 + (4 - 16) * 0.25 / 118)}
vw1_5 w1_5 0 dc {0.7 * (1 + (5 - 16) * 0.25 / 118)}
vw1_6 w1_6 0 dc {0.7 * (1 + (6 - 16) * 0.25 / 118)}
vw1_7 w1_7 0 dc {0.7 * (1 + (7 - 16) * 0.25 / 118)}
vw1_8 w1_8 0 dc {0.7 * (1 + (8 - 16) * 0.25 / 118)}
vw1_9 w1_9 0 dc {0.7 * (1 + (9 - 16) * 0.25 / 118)}
vw1_10 w1_10 0 dc {0.7 * (1 + (10 - 16) * 0.25 / 118)}
vw1_11 w1_11 0 dc {0.7 * (1 + (11 - 16) * 0.25 / 118)}
vw1_12 w1_12 0 dc {0.7 * (1 + (12 - 16) * 0.25 / 118)}
vw1_13 w1_13 0 dc {0.7 * (1 + (13 - 16) * 0.25 / 118)}
vw1_14 w1_14 0 dc {0.7 * (1 + (14 - 16) * 0.25 / 118)}
vw1_15 w1_15 0 dc {0.7 * (1 + (15 - 16) * 0.25 / 118)}
vw1_16 w1_16 0 dc {0.7 * (1 + (16 - 16) * 0.25 / 118)}
vw1_17 w1_17 0 dc {0.7 * (1 + (17 - 16) * 0.25 / 118)}
vw1_18 w1_18 0 dc {0.7 * (1 + (18 - 16) * 0.25 / 118)}
vw1_19 w1_19 0 dc {0.7 * (1 + (19 - 16) * 0.25 / 118)}
vw1_20 w1_20 0 dc {0.7 * (1 + (20 - 16) * 0.25 / 118)}
vw1_21 w1_21 0 dc {0.7 * (1 + (21 - 16) * 0.25 / 118)}
vw1_22 w1_22 0 dc {0.7 * (1 + (22 - 16) * 0.25 / 118)}
vw1_23 w1_23 0 dc {0.7 * (1 + (23 - 16) * 0.25 / 118)}
vw1_24 w1_24 0 dc {0.7 * (1 + (24 - 16) * 0.25 / 118)}
vw1_25 w1_25 0 dc {0.7 * (1 + (25 - 16) * 0.25 / 118)}
vw1_26 w1_26 0 dc {0.7 * (1 + (26 - 16) * 0.25 / 118)}
vw1_27 w1_27 0 dc {0.7 * (1 + (27 - 16) * 0.25 / 118)}
vw1_28 w1_28 0 dc {0.7 * (1 + (28 - 16) * 0.25 / 118)}
vw1_29 w1_29 0 dc {0.7 * (1 + (29 - 16) * 0.25 / 118)}
vw1_30 w1_30 0 dc {0.7 * (1 + (30 - 16) * 0.25 / 118)}
vw1_31 top 0 dc {0.7 * (1 + (31 - 16) * 0.25 / 118)}

* each output held at its selected point through an ammeter, so the off switches' current
* is all that flows
vout0 held0 0 dc {0.6 * (1 + (code - 16) * 0.25 / 101)}
vam0 out0 held0 dc 0
vout1 held1 0 dc {0.7 * (1 + (code - 16) * 0.25 / 118)}
vam1 out1 held1 dc 0
xmux vdd 0 vdd
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ w0_0 w0_1 w0_2 w0_3 w0_4 w0_5 w0_6 w0_7 w0_8 w0_9 w0_10 w0_11 w0_12 w0_13 w0_14 w0_15 w0_16 w0_17 w0_18 w0_19 w0_20 w0_21 w0_22 w0_23 w0_24 w0_25 w0_26 w0_27 w0_28 w0_29 w0_30 w0_31
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9 w1_10 w1_11 w1_12 w1_13 w1_14 w1_15 w1_16 w1_17 w1_18 w1_19 w1_20 w1_21 w1_22 w1_23 w1_24 w1_25 w1_26 w1_27 w1_28 w1_29 w1_30 top
+ out0 out1 trim_mux

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "" > leak.txt

* the lowest code leaves every off point above its output, the highest every one below
foreach code 0 31
  alterparam code = $code
  reset
  tran 0.1u 50u
  meas tran leak0 avg i(vam0) from=40u to=50u
  meas tran leak1 avg i(vam1) from=40u to=50u
  echo "leak0_code$code = $&leak0" >> leak.txt
  echo "leak1_code$code = $&leak1" >> leak.txt
end
.endc
.end
