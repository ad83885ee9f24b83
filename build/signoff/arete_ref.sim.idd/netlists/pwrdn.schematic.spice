* pwrdn
.subckt pwrdn vdd vss en pg pcas ncas ng gn vref
xmpi enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmni enb en vss vss sg13_lv_nmos w=0.5u l=0.5u
xmpcpg pg en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmpcpc pcas en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmpcgn gn en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmncng ng enb vss vss sg13_lv_nmos w=0.5u l=0.5u
xmncnc ncas enb vss vss sg13_lv_nmos w=0.5u l=0.5u
xmncvr vref enb vss vss sg13_lv_nmos w=0.5u l=0.5u
.ends pwrdn
