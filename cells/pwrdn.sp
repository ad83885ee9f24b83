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
* source in power-down
* small, because its channel tunnels into the grounded gate: at 4u/0.5u that took 0.1 to
* 0.3 na from mn2's branch between 1.08 and 1.32 v at ff and 70 c, 0.2 % of vref
xmpsw dc2 enb pg vdd sg13_lv_pmos w=0.5u l=0.5u

* footer under mnb1, which leaks from the pcas clamp otherwise; minimum length for the
* kit's least leakage
xmnsw sb1 en vss vss sg13_lv_nmos w=1u l=0.13u

.ends pwrdn
