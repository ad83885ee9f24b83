.include rhigh_strings.sp

.subckt ptat_gen vdd vss pg pcas ncas ng dc2 sb1 ncas2

* pmos mirror
* 64 um2 for a 1 % copy at 3 sigma; 16 um long as two 8 um devices, the models' range ends at 10 um
xmp1a pa1 pg vdd vdd sg13_lv_pmos w=4u l=8u
xmp1b pa pg pa1 vdd sg13_lv_pmos w=4u l=8u
xmp2a pb1 pg vdd vdd sg13_lv_pmos w=4u l=8u
xmp2b pb pg pb1 vdd sg13_lv_pmos w=4u l=8u

* low-voltage pmos cascodes
* short and as wide as the mirror, so their vsg sits well below the bias diode's
xmpc1 pg pcas pa vdd sg13_lv_pmos w=4u l=2u
xmpc2 ncas2 pcas pb vdd sg13_lv_pmos w=4u l=2u

* nmos cascodes
* mnx is a diode on mn1 and mnc2 six units on the same gate, so mn2's drain sits one
* v(r1) above mn1's
* mn1's vds is only 2 u_t at ff and 70 c, where a few mv between the pair's drains bend
* vref with temperature: mnx at 3.8u meets the drains there, with mnc2's drain held
* 0.15 to 0.24 v above d2 by mnd2
xmnx ncas ncas ng vss sg13_lv_nmos w=3.8u l=5.8u
xmnc2a dc2b ncas d2 vss sg13_lv_nmos w=4.25u l=5.8u
xmnc2b dc2b ncas d2 vss sg13_lv_nmos w=4.25u l=5.8u
xmnc2c dc2b ncas d2 vss sg13_lv_nmos w=4.25u l=5.8u
xmnc2d dc2b ncas d2 vss sg13_lv_nmos w=4.25u l=5.8u
xmnc2e dc2b ncas d2 vss sg13_lv_nmos w=4.25u l=5.8u
xmnc2f dc2b ncas d2 vss sg13_lv_nmos w=4.25u l=5.8u

* second nmos cascode over mnc2
* with one cascode, dc2 follows vdd and d2 moved 3.5 mv from 1.08 to 1.32 v at ff and
* 70 c, 0.75 % of vref; mnd2 holds mnc2's drain, and d2 moves 0.14 mv
* mnx2 is the diode above mnx, 3u so that mpc2 keeps 59 mv over its vdssat at ss_cold
* with bcs passives; the start-up injects at its top
* mnd2 takes mnc2's unit, so that its row above mnc2's matches it in pitch
xmnx2 ncas2 ncas2 ncas vss sg13_lv_nmos w=3u l=5.8u
xmnd2a dc2 ncas2 dc2b vss sg13_lv_nmos w=4.25u l=5.8u
xmnd2b dc2 ncas2 dc2b vss sg13_lv_nmos w=4.25u l=5.8u
xmnd2c dc2 ncas2 dc2b vss sg13_lv_nmos w=4.25u l=5.8u
xmnd2d dc2 ncas2 dc2b vss sg13_lv_nmos w=4.25u l=5.8u
xmnd2e dc2 ncas2 dc2b vss sg13_lv_nmos w=4.25u l=5.8u
xmnd2f dc2 ncas2 dc2b vss sg13_lv_nmos w=4.25u l=5.8u

* pair, N = 8
* 49 um2 units keep the pair offset near 0.55 mv sigma; w/l of 1.5 keeps mn1 at ic 0.14
* or less at ff_hot while its vgs, which is also its vds, stays above 2 u_t
xmn1 ng ng vss vss sg13_lv_nmos w=8.5u l=5.8u
xmn2a d2 ng ns vss sg13_lv_nmos w=8.5u l=5.8u
xmn2b d2 ng ns vss sg13_lv_nmos w=8.5u l=5.8u
xmn2c d2 ng ns vss sg13_lv_nmos w=8.5u l=5.8u
xmn2d d2 ng ns vss sg13_lv_nmos w=8.5u l=5.8u
xmn2e d2 ng ns vss sg13_lv_nmos w=8.5u l=5.8u
xmn2f d2 ng ns vss sg13_lv_nmos w=8.5u l=5.8u
xmn2g d2 ng ns vss sg13_lv_nmos w=8.5u l=5.8u
xmn2h d2 ng ns vss sg13_lv_nmos w=8.5u l=5.8u

* u_t ln 8 across r1
xr1 ns vss vss r1_string

* pcas bias, fed from ng so that start-up current also opens the pmos cascodes
* mnb1 is half a pair unit, returned through pwrdn's footer switch; the long diode mpb1
* then sits about 0.17 v above the cascodes' vsg at ss_cold, which is the mirrors' vsd;
* 60 um as six 10 um devices
xmnb1 pcas ng sb1 vss sg13_lv_nmos w=4.25u l=5.8u
xmpb1a pb1a pcas vdd vdd sg13_lv_pmos w=1u l=10u
xmpb1b pb1b pcas pb1a vdd sg13_lv_pmos w=1u l=10u
xmpb1c pb1c pcas pb1b vdd sg13_lv_pmos w=1u l=10u
xmpb1d pb1d pcas pb1c vdd sg13_lv_pmos w=1u l=10u
xmpb1e pb1e pcas pb1d vdd sg13_lv_pmos w=1u l=10u
xmpb1f pcas pcas pb1e vdd sg13_lv_pmos w=1u l=10u
.ends ptat_gen
