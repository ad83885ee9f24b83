.subckt pwrdn vdd vss en pg pcas ncas ng gn vref

* enable inverter, minimum size
xmpi enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmni enb en vss vss sg13_lv_nmos w=0.5u l=0.5u

* pmos gates to vdd
* small switches, the nodes they clamp carry only gate and wire capacitance
xmpcpg pg en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmpcpc pcas en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmpcgn gn en vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* nmos gates and output to vss
xmncng ng enb vss vss sg13_lv_nmos w=0.5u l=0.5u
xmncnc ncas enb vss vss sg13_lv_nmos w=0.5u l=0.5u
xmncvr vref enb vss vss sg13_lv_nmos w=0.5u l=0.5u

.ends pwrdn
