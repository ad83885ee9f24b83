* startup
.subckt startup vdd vss en pg ng gn vr2
xmpi enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmni enb en vss vss sg13_lv_nmos w=0.5u l=0.5u
xmpe e pg vdd vdd sg13_lv_pmos w=0.3u l=40u
xmne e vr2 vss vss sg13_lv_nmos w=1u l=1u
xmpu live pg vdd vdd sg13_lv_pmos w=1u l=16u
xmnd live e vss vss sg13_lv_nmos w=0.5u l=4u
xmnc live enb vss vss sg13_lv_nmos w=0.5u l=4u
xcl live vss cap_cmim w=10u l=10u
xmpj1 j1 live vdd vdd sg13_lv_pmos w=0.3u l=10u
xmpj2 ng enb j1 vdd sg13_lv_pmos w=0.5u l=0.5u
xmpt gn live pg vdd sg13_lv_pmos w=1u l=0.5u
xclive live vss cparasitic c=5f
xce e vss cparasitic c=5f
.ends startup
