.include rhigh_strings.sp

.subckt ntc_gen vdd vss pg pcas ng go gn vbe vr2

* ota tail
* an eighth-width copy of a pair unit keeps the crossover below the r2 pole
xmnt tail ng vss vss sg13_lv_nmos w=1.06u l=5.8u

* input pair, v(r2) on the diode side is the + input
* 16 um2 each for about 1 mV offset sigma
xmnoa oa vr2 tail vss sg13_lv_nmos w=4u l=4u
xmnob go vbe tail vss sg13_lv_nmos w=4u l=4u

* mirror load
* small, so its pole at a few nA stays well above the crossover
xmpoa oa oa vdd vdd sg13_lv_pmos w=1u l=4u
xmpob go oa vdd vdd sg13_lv_pmos w=1u l=4u

* i_ntc source into r2, same unit and cascode as the ptat mirror
xmp3a p3a gn vdd vdd sg13_lv_pmos w=4u l=8u
xmp3b p3 gn p3a vdd sg13_lv_pmos w=4u l=8u
xmpc3 vr2 pcas p3 vdd sg13_lv_pmos w=4u l=2u
xr2 vr2 vss vss r2_string

* v_be branch keeps a simple mirror, a cascode does not fit at 1.08 v and 0 c
xmp4a p4a gn vdd vdd sg13_lv_pmos w=4u l=8u
xmp4b vbe gn p4a vdd sg13_lv_pmos w=4u l=8u

* q1, four instances for the kit's per-instance area mismatch
* self-heating is off: it is about 1 mK at this current, and its thermal node
* returns nan in the first newton steps of some mismatch samples
xq1a vbe vbe vss vss npn13G2 selft=0
xq1b vbe vbe vss vss npn13G2 selft=0
xq1c vbe vbe vss vss npn13G2 selft=0
xq1d vbe vbe vss vss npn13G2 selft=0

* dominant pole, 2.4 pf to vdd so supply ripple moves gate and source together
xcc vdd go cap_cmim w=40u l=40u

.ends ntc_gen
