.include rhigh_strings.sp

.subckt sum_out vdd vss pg pcas gn sel vref

* i_ptat copy, same unit and cascode as mp1
xmp5a p5a pg vdd vdd sg13_lv_pmos w=4u l=8u
xmp5b p5 pg p5a vdd sg13_lv_pmos w=4u l=8u
xmpc5 top pcas p5 vdd sg13_lv_pmos w=4u l=2u

* i_ntc copy, cascoded like mp3 so both see one drain voltage
xmp6a p6a gn vdd vdd sg13_lv_pmos w=4u l=8u
xmp6b p6 gn p6a vdd sg13_lv_pmos w=4u l=8u
xmpc6 top pcas p6 vdd sg13_lv_pmos w=4u l=2u

* r3, 0.7 v at the top, 0.6 v at the low tap
xr3 top vss tap_low vss r3_string

* tap select
* minimum-size logic, the taps carry no dc current into vref's gate load
xmpsi selb sel vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmnsi selb sel vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnth vref sel top vss sg13_lv_nmos w=0.5u l=0.5u
xmpth vref selb top vdd sg13_lv_pmos w=0.5u l=0.5u
xmntl vref selb tap_low vss sg13_lv_nmos w=0.5u l=0.5u
xmptl vref sel tap_low vdd sg13_lv_pmos w=0.5u l=0.5u

* wire load estimates
xctop top vss cparasitic c=10f
xctap tap_low vss cparasitic c=5f
xcvref vref vss cparasitic c=10f

.ends sum_out
