* sum_out
.subckt r3_string top bottom tap_low bn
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
xs20 n21 n20 bn rhigh w=1u l=20u
xs21 n22 n21 bn rhigh w=1u l=20u
xs22 n23 n22 bn rhigh w=1u l=20u
xs23 n24 n23 bn rhigh w=1u l=20u
xs24 n25 n24 bn rhigh w=1u l=20u
xs25 n26 n25 bn rhigh w=1u l=20u
xs26 n27 n26 bn rhigh w=1u l=20u
xs27 n28 n27 bn rhigh w=1u l=20u
xs28 n29 n28 bn rhigh w=1u l=20u
xs29 n30 n29 bn rhigh w=1u l=20u
xs30 n31 n30 bn rhigh w=1u l=20u
xs31 n32 n31 bn rhigh w=1u l=20u
xs32 n33 n32 bn rhigh w=1u l=20u
xs33 n34 n33 bn rhigh w=1u l=20u
xs34 n35 n34 bn rhigh w=1u l=20u
xs35 n36 n35 bn rhigh w=1u l=20u
xs36 n37 n36 bn rhigh w=1u l=20u
xs37 n38 n37 bn rhigh w=1u l=20u
xs38 n39 n38 bn rhigh w=1u l=20u
xs39 n40 n39 bn rhigh w=1u l=20u
xs40 n41 n40 bn rhigh w=1u l=20u
xs41 n42 n41 bn rhigh w=1u l=20u
xs42 n43 n42 bn rhigh w=1u l=20u
xs43 n44 n43 bn rhigh w=1u l=20u
xs44 n45 n44 bn rhigh w=1u l=20u
xs45 n46 n45 bn rhigh w=1u l=20u
xs46 n47 n46 bn rhigh w=1u l=20u
xs47 n48 n47 bn rhigh w=1u l=20u
xs48 n49 n48 bn rhigh w=1u l=20u
xs49 n50 n49 bn rhigh w=1u l=20u
xs50 n51 n50 bn rhigh w=1u l=20u
xs51 n52 n51 bn rhigh w=1u l=20u
xs52 n53 n52 bn rhigh w=1u l=20u
xs53 n54 n53 bn rhigh w=1u l=20u
xs54 n55 n54 bn rhigh w=1u l=20u
xs55 n56 n55 bn rhigh w=1u l=20u
xs56 n57 n56 bn rhigh w=1u l=20u
xs57 n58 n57 bn rhigh w=1u l=20u
xs58 n59 n58 bn rhigh w=1u l=20u
xs59 n60 n59 bn rhigh w=1u l=20u
xs60 n61 n60 bn rhigh w=1u l=20u
xs61 n62 n61 bn rhigh w=1u l=20u
xs62 n63 n62 bn rhigh w=1u l=20u
xs63 n64 n63 bn rhigh w=1u l=20u
xs64 n65 n64 bn rhigh w=1u l=20u
xs65 n66 n65 bn rhigh w=1u l=20u
xs66 n67 n66 bn rhigh w=1u l=20u
xs67 n68 n67 bn rhigh w=1u l=20u
xs68 n69 n68 bn rhigh w=1u l=20u
xs69 n70 n69 bn rhigh w=1u l=20u
xs70 n71 n70 bn rhigh w=1u l=20u
xs71 n72 n71 bn rhigh w=1u l=20u
xs72 n73 n72 bn rhigh w=1u l=20u
xs73 n74 n73 bn rhigh w=1u l=20u
xs74 n75 n74 bn rhigh w=1u l=20u
xs75 n76 n75 bn rhigh w=1u l=20u
xs76 n77 n76 bn rhigh w=1u l=20u
xs77 n78 n77 bn rhigh w=1u l=20u
xs78 n79 n78 bn rhigh w=1u l=20u
xs79 n80 n79 bn rhigh w=1u l=20u
xs80 n81 n80 bn rhigh w=1u l=20u
xs81 n82 n81 bn rhigh w=1u l=20u
xs82 n83 n82 bn rhigh w=1u l=20u
xs83 n84 n83 bn rhigh w=1u l=20u
xs84 n85 n84 bn rhigh w=1u l=20u
xs85 n86 n85 bn rhigh w=1u l=20u
xs86 n87 n86 bn rhigh w=1u l=20u
xs87 n88 n87 bn rhigh w=1u l=20u
xs88 n89 n88 bn rhigh w=1u l=20u
xs89 n90 n89 bn rhigh w=1u l=20u
xs90 n91 n90 bn rhigh w=1u l=20u
xs91 n92 n91 bn rhigh w=1u l=20u
xs92 tap_low n92 bn rhigh w=1u l=20u
xs93 n94 tap_low bn rhigh w=1u l=20u
xs94 n95 n94 bn rhigh w=1u l=20u
xs95 n96 n95 bn rhigh w=1u l=20u
xs96 n97 n96 bn rhigh w=1u l=20u
xs97 n98 n97 bn rhigh w=1u l=20u
xs98 n99 n98 bn rhigh w=1u l=20u
xs99 n100 n99 bn rhigh w=1u l=20u
xs100 n101 n100 bn rhigh w=1u l=20u
xs101 n102 n101 bn rhigh w=1u l=20u
xs102 n103 n102 bn rhigh w=1u l=20u
xs103 n104 n103 bn rhigh w=1u l=20u
xs104 n105 n104 bn rhigh w=1u l=20u
xs105 n106 n105 bn rhigh w=1u l=20u
xs106 n107 n106 bn rhigh w=1u l=20u
xs107 n108 n107 bn rhigh w=1u l=20u
xs108 top n108 bn rhigh w=1u l=20u
.ends r3_string

.subckt sum_out vdd vss pg pcas gn sel vref
xmp5 p5 pg vdd vdd sg13_lv_pmos w=4u l=16u
xmpc5 top pcas p5 vdd sg13_lv_pmos w=4u l=2u
xmp6 p6 gn vdd vdd sg13_lv_pmos w=4u l=16u
xmpc6 top pcas p6 vdd sg13_lv_pmos w=4u l=2u
xr3 top vss tap_low vss r3_string
xmpsi selb sel vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmnsi selb sel vss vss sg13_lv_nmos w=0.5u l=0.5u
xmnth vref sel top vss sg13_lv_nmos w=0.5u l=0.5u
xmpth vref selb top vdd sg13_lv_pmos w=0.5u l=0.5u
xmntl vref selb tap_low vss sg13_lv_nmos w=0.5u l=0.5u
xmptl vref sel tap_low vdd sg13_lv_pmos w=0.5u l=0.5u
xctop top vss cparasitic c=10f
xctap tap_low vss cparasitic c=5f
xcvref vref vss cparasitic c=10f
.ends sum_out
