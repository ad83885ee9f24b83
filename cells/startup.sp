.subckt startup vdd vss en pg ng gn vr2

* enable inverter, minimum size
xmpi enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmni enb en vss vss sg13_lv_nmos w=0.5u l=0.5u

* ntc sense on v(r2), which is linear in i_ntc, unlike v_be
* e is high while the ptat loop runs and i_ntc is still low
* mpe is a weak pg copy (a few nA); mne wins once v(r2) passes its threshold
xmpe e pg vdd vdd sg13_lv_pmos w=0.3u l=40u
xmne e vr2 vss vss sg13_lv_nmos w=1u l=1u

* live flag: high once pg pulls down and e is low
* mpu is a pg copy of about 25 nA; mnd and mnc are long to cut their leakage when off
xmpu live pg vdd vdd sg13_lv_pmos w=1u l=16u
xmnd live e vss vss sg13_lv_nmos w=0.5u l=4u
xmnc live enb vss vss sg13_lv_nmos w=0.5u l=4u

* holds live low while vdd ramps, against the well and gate coupling of mpu and mpj1
xcl live vss cap_cmim w=10u l=10u

* injection into ng, cut by en
* mpj1 is long to limit the injected current
xmpj1 j1 live vdd vdd sg13_lv_pmos w=0.3u l=10u
xmpj2 ng enb j1 vdd sg13_lv_pmos w=0.5u l=0.5u

* gn follows pg until both loops are live
xmpt gn live pg vdd sg13_lv_pmos w=1u l=0.5u

* wire load estimates
xclive live vss cparasitic c=5f
xce e vss cparasitic c=5f

.ends startup
