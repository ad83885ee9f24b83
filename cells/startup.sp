.subckt startup vdd vss en pg ncas2 gn vr2

* enable inverter
* minimum-length nmos, which has the kit's highest threshold and leaks least
xmpi enb en vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmni enb en vss vss sg13_lv_nmos w=0.15u l=0.13u

* ntc sense on v(r2), which is linear in i_ntc, unlike v_be
* e is high while the ptat loop runs and i_ntc is still low
* mpe is a weak pg copy of a few na, six 10 um devices to stay in the model range
* mne is minimum length: a 1u/1u mne leaks as much as mpe supplies at ff_hot, and e
* then never rises
xmpea e pg e1 vdd sg13_lv_pmos w=0.15u l=10u
xmpeb e1 pg e2 vdd sg13_lv_pmos w=0.15u l=10u
xmpec e2 pg e3 vdd sg13_lv_pmos w=0.15u l=10u
xmped e3 pg e4 vdd sg13_lv_pmos w=0.15u l=10u
xmpee e4 pg e5 vdd sg13_lv_pmos w=0.15u l=10u
xmpef e5 pg vdd vdd sg13_lv_pmos w=0.15u l=10u
xmne e vr2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* live flag: high once pg pulls down and e is low
* mpu is a pg copy of about 25 na, two 8 um devices
xmpua live pg u1 vdd sg13_lv_pmos w=1u l=8u
xmpub u1 pg vdd vdd sg13_lv_pmos w=1u l=8u
xmnd live e vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnc live enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* holds live low while vdd ramps, against the well and gate coupling of mpu and mpj1
xcl live vss cap_cmim w=10u l=10u

* injection into ncas2, cut by en
* ncas2 feeds mn1 through mnx2 and mnx and opens both of mn2's cascodes, so both pair
* branches start
* mpj1 is long to limit the current, and narrow because its gate leaks into the flag
* all through power-down
xmpj1 j1 live vdd vdd sg13_lv_pmos w=0.15u l=4u
xmpj2 ncas2 enb j1 vdd sg13_lv_pmos w=0.5u l=0.5u

* gn follows pg until both loops are live
xmpt gn live pg vdd sg13_lv_pmos w=1u l=0.5u

.ends startup
