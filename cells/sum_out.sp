.subckt sum_out vdd vss pg pcas gn top

* i_ptat copy, same unit and cascode as mp1
xmp5a p5a pg vdd vdd sg13_lv_pmos w=4u l=8u
xmp5b p5 pg p5a vdd sg13_lv_pmos w=4u l=8u
xmpc5 top pcas p5 vdd sg13_lv_pmos w=4u l=2u

* i_ntc copy, cascoded like mp3 so both see one drain voltage
xmp6a p6a gn vdd vdd sg13_lv_pmos w=4u l=8u
xmp6b p6 gn p6a vdd sg13_lv_pmos w=4u l=8u
xmpc6 top pcas p6 vdd sg13_lv_pmos w=4u l=2u

.ends sum_out
