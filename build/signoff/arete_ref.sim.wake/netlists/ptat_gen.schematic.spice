* ptat_gen
.subckt r1_string top bottom bn
xs0 n1 bottom bn rhigh w=1u l=20u
xs1 n2 n1 bn rhigh w=1u l=20u
xs2 n3 n2 bn rhigh w=1u l=20u
xs3 n4 n3 bn rhigh w=1u l=20u
xs4 n5 n4 bn rhigh w=1u l=20u
xs5 n6 n5 bn rhigh w=1u l=20u
xs6 n7 n6 bn rhigh w=1u l=20u
xs7 n8 n7 bn rhigh w=1u l=20u
xs8 n9 n8 bn rhigh w=1u l=20u
xs9 n10 n9 bn rhigh w=1u l=20u
xs10 n11 n10 bn rhigh w=1u l=20u
xs11 n12 n11 bn rhigh w=1u l=20u
xs12 n13 n12 bn rhigh w=1u l=20u
xs13 n14 n13 bn rhigh w=1u l=20u
xs14 n15 n14 bn rhigh w=1u l=20u
xs15 n16 n15 bn rhigh w=1u l=20u
xs16 n17 n16 bn rhigh w=1u l=20u
xs17 n18 n17 bn rhigh w=1u l=20u
xs18 n19 n18 bn rhigh w=1u l=20u
xs19 n20 n19 bn rhigh w=1u l=20u
xs20 top n20 bn rhigh w=1u l=20u
.ends r1_string

.subckt ptat_gen vdd vss pg pcas ncas ng
xmp1 pa pg vdd vdd sg13_lv_pmos w=4u l=16u
xmp2 pb pg vdd vdd sg13_lv_pmos w=4u l=16u
xmpc1 pg pcas pa vdd sg13_lv_pmos w=4u l=2u
xmpc2 ng pcas pb vdd sg13_lv_pmos w=4u l=2u
xmnc2 pg ncas d2 vss sg13_lv_nmos w=4u l=1u
xmn1 ng ng vss vss sg13_lv_nmos w=5u l=10u
xmn2a d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2b d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2c d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2d d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2e d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2f d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2g d2 ng ns vss sg13_lv_nmos w=5u l=10u
xmn2h d2 ng ns vss sg13_lv_nmos w=5u l=10u
xr1 ns vss vss r1_string
xmnb1 pcas ng vss vss sg13_lv_nmos w=2.5u l=10u
xmpb1 pcas pcas vdd vdd sg13_lv_pmos w=1u l=60u
xmpb2 ncas pcas vdd vdd sg13_lv_pmos w=1u l=60u
xmnb2 ncas ncas nr vss sg13_lv_nmos w=2u l=1u
xmnb3 nr nr vss vss sg13_lv_nmos w=1u l=20u
xcpg pg vss cparasitic c=10f
xcng ng vss cparasitic c=10f
xcpcas pcas vss cparasitic c=10f
xcncas ncas vss cparasitic c=10f
xcns ns vss cparasitic c=5f
xcnr nr vss cparasitic c=5f
.ends ptat_gen
