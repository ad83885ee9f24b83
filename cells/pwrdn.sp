.subckt pwrdn vdd vss en pg pcas ncas ng gn dc2 sb1

* enable inverter
* minimum-length nmos, the least leaky in the kit's models
xmpi enb en vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmni enb en vss vss sg13_lv_nmos w=0.15u l=0.13u

* pmos gates to vdd
* small switches, the nodes they clamp carry only gate and wire capacitance
xmpcpg pg en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmpcpc pcas en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmpcgn gn en vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* nmos gates to vss
* minimum length: while live, their leakage leaves mn1's branch, and at 0.5u/0.5u it
* set part of the drift at ff_hot
xmncng ng enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xmncnc ncas enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* mn2's branch cut from pg, which the clamp holds at vdd, so the pair's leakage has no
* source in power-down; under 2 mv across it at ss_cold with bcs passives, the most current
xmpsw dc2 enb pg vdd sg13_lv_pmos w=4u l=0.5u

* footer under mnb1, which leaks from the pcas clamp otherwise; minimum length for the
* kit's least leakage
xmnsw sb1 en vss vss sg13_lv_nmos w=1u l=0.13u

.ends pwrdn
