* ntc_gen
.subckt r2_string top bottom bn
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
xs92 n93 n92 bn rhigh w=1u l=20u
xs93 n94 n93 bn rhigh w=1u l=20u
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
xs108 n109 n108 bn rhigh w=1u l=20u
xs109 n110 n109 bn rhigh w=1u l=20u
xs110 n111 n110 bn rhigh w=1u l=20u
xs111 n112 n111 bn rhigh w=1u l=20u
xs112 n113 n112 bn rhigh w=1u l=20u
xs113 n114 n113 bn rhigh w=1u l=20u
xs114 n115 n114 bn rhigh w=1u l=20u
xs115 n116 n115 bn rhigh w=1u l=20u
xs116 n117 n116 bn rhigh w=1u l=20u
xs117 n118 n117 bn rhigh w=1u l=20u
xs118 n119 n118 bn rhigh w=1u l=20u
xs119 n120 n119 bn rhigh w=1u l=20u
xs120 n121 n120 bn rhigh w=1u l=20u
xs121 n122 n121 bn rhigh w=1u l=20u
xs122 n123 n122 bn rhigh w=1u l=20u
xs123 n124 n123 bn rhigh w=1u l=20u
xs124 n125 n124 bn rhigh w=1u l=20u
xs125 n126 n125 bn rhigh w=1u l=20u
xs126 n127 n126 bn rhigh w=1u l=20u
xs127 n128 n127 bn rhigh w=1u l=20u
xs128 n129 n128 bn rhigh w=1u l=20u
xs129 n130 n129 bn rhigh w=1u l=20u
xs130 n131 n130 bn rhigh w=1u l=20u
xs131 n132 n131 bn rhigh w=1u l=20u
xs132 n133 n132 bn rhigh w=1u l=20u
xs133 n134 n133 bn rhigh w=1u l=20u
xs134 n135 n134 bn rhigh w=1u l=20u
xs135 n136 n135 bn rhigh w=1u l=20u
xs136 n137 n136 bn rhigh w=1u l=20u
xs137 n138 n137 bn rhigh w=1u l=20u
xs138 n139 n138 bn rhigh w=1u l=20u
xs139 n140 n139 bn rhigh w=1u l=20u
xs140 n141 n140 bn rhigh w=1u l=20u
xs141 n142 n141 bn rhigh w=1u l=20u
xs142 n143 n142 bn rhigh w=1u l=20u
xs143 n144 n143 bn rhigh w=1u l=20u
xs144 n145 n144 bn rhigh w=1u l=20u
xs145 n146 n145 bn rhigh w=1u l=20u
xs146 n147 n146 bn rhigh w=1u l=20u
xs147 n148 n147 bn rhigh w=1u l=20u
xs148 n149 n148 bn rhigh w=1u l=20u
xs149 n150 n149 bn rhigh w=1u l=20u
xs150 n151 n150 bn rhigh w=1u l=20u
xs151 n152 n151 bn rhigh w=1u l=20u
xs152 n153 n152 bn rhigh w=1u l=20u
xs153 n154 n153 bn rhigh w=1u l=20u
xs154 n155 n154 bn rhigh w=1u l=20u
xs155 n156 n155 bn rhigh w=1u l=20u
xs156 n157 n156 bn rhigh w=1u l=20u
xs157 n158 n157 bn rhigh w=1u l=20u
xs158 n159 n158 bn rhigh w=1u l=20u
xs159 n160 n159 bn rhigh w=1u l=20u
xs160 n161 n160 bn rhigh w=1u l=20u
xs161 n162 n161 bn rhigh w=1u l=20u
xs162 top n162 bn rhigh w=1u l=20u
.ends r2_string

.subckt ntc_gen vdd vss pg pcas ng go gn vbe vr2
xmnt tail ng vss vss sg13_lv_nmos w=0.625u l=10u
xmnoa oa vr2 tail vss sg13_lv_nmos w=4u l=4u
xmnob go vbe tail vss sg13_lv_nmos w=4u l=4u
xmpoa oa oa vdd vdd sg13_lv_pmos w=1u l=4u
xmpob go oa vdd vdd sg13_lv_pmos w=1u l=4u
xmp3 p3 gn vdd vdd sg13_lv_pmos w=4u l=16u
xmpc3 vr2 pcas p3 vdd sg13_lv_pmos w=4u l=2u
xr2 vr2 vss vss r2_string
xmp4 vbe gn vdd vdd sg13_lv_pmos w=4u l=16u
xq1a vbe vbe vss vss npn13G2 selft=0
xq1b vbe vbe vss vss npn13G2 selft=0
xq1c vbe vbe vss vss npn13G2 selft=0
xq1d vbe vbe vss vss npn13G2 selft=0
xcc vdd go cap_cmim w=40u l=40u
xcgo go vss cparasitic c=5f
xcgn gn vss cparasitic c=5f
xcvr2 vr2 vss cparasitic c=10f
xcvbe vbe vss cparasitic c=5f
xcoa oa vss cparasitic c=5f
xctail tail vss cparasitic c=5f
.ends ntc_gen
