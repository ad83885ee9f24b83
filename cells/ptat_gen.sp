.include rhigh_strings.sp

.subckt ptat_gen vdd vss pg pcas ncas ng

* pmos mirror
* 64 um2 for a 1 % copy at 3 sigma; long to stay near weak-moderate inversion at 100 nA
xmp1 pa pg vdd vdd sg13_lv_pmos w=4u l=16u
xmp2 pb pg vdd vdd sg13_lv_pmos w=4u l=16u

* low-voltage pmos cascodes
* short and as wide as the mirror, so their vsg sits well below the bias diode's
xmpc1 pg pcas pa vdd sg13_lv_pmos w=4u l=2u
xmpc2 ng pcas pb vdd sg13_lv_pmos w=4u l=2u

* mn1 is a plain diode, so a cascode above it has no room in weak inversion
* mnc2 holds mn2's drain one r1 drop above ng, so both pair devices see the same vds
xmnc2 pg ncas d2 vss sg13_lv_nmos w=4u l=1u

* pair, N = 8
* 50 um2 units keep the pair offset near 0.55 mV sigma; l=10u limits dibl
xmn1 ng ng vss vss sg13_lv_nmos w=5u l=10u
xmn2a d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2b d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2c d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2d d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2e d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2f d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2g d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2h d2 ng ns vss sg13_lv_nmos w=5u l=10u

* u_t ln 8 across r1
xr1 ns vss vss r1_string

* cascode bias, fed from ng so that start-up current also opens the cascodes
* mnb1 is half a pair unit; the long diode mpb1 then sits 0.17 v above the cascodes'
* vsg at ss_cold, which is the mirrors' vsd
xmnb1 pcas ng vss vss sg13_lv_nmos w=2.5u l=10u
xmpb1 pcas pcas vdd vdd sg13_lv_pmos w=1u l=60u
xmpb2 ncas pcas vdd vdd sg13_lv_pmos w=1u l=60u

* ncas replica of mnc2 over mn1, run at five times mnc2's density to put d2 near
* ng + v(r1)
xmnb2 ncas ncas nr vss sg13_lv_nmos w=2u l=1u
xmnb3 nr nr vss vss sg13_lv_nmos w=1u l=20u

* wire load estimates
xcpg pg vss cparasitic c=10f
xcng ng vss cparasitic c=10f
xcpcas pcas vss cparasitic c=10f
xcncas ncas vss cparasitic c=10f
xcns ns vss cparasitic c=5f
xcnr nr vss cparasitic c=5f

.ends ptat_gen
