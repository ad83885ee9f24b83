arete-ref op_points: mirror and cascode headroom at the live operating point
.param vdd=1.2 sel=0
.include $ROOT/cells/arete_ref.sp

vsup vdd 0 dc {vdd}
een en_src 0 vdd 0 1
ren en_src en 10k
esel sel_src 0 vdd 0 {sel}
rsel sel_src sel 10k
xdut vdd 0 en sel vref
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ arete_ref
.include $ROOT/benches/trim_code.sp
cload vref 0 1p

.include $ROOT/benches/live_state.sp
.option rshunt=1e14

.control
op

* nodes, then one line a device: ids, vds, vgs and vdss as the model prints them
echo "vdd $&v(vdd)" > op_points.txt
echo "pg $&v(xdut.xcore.pg)" >> op_points.txt
echo "pcas $&v(xdut.xcore.pcas)" >> op_points.txt
echo "gn $&v(xdut.gn)" >> op_points.txt
echo "top $&v(xdut.xcore.top)" >> op_points.txt
echo "dc2 $&v(xdut.xcore.dc2)" >> op_points.txt
echo "vref $&v(vref)" >> op_points.txt
echo "xptat.xmp1a $&@n.xdut.xcore.xptat.xmp1a.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xptat.xmp1a.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xptat.xmp1a.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xptat.xmp1a.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xptat.xmp1b $&@n.xdut.xcore.xptat.xmp1b.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xptat.xmp1b.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xptat.xmp1b.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xptat.xmp1b.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xptat.xmpc1 $&@n.xdut.xcore.xptat.xmpc1.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xptat.xmpc1.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xptat.xmpc1.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xptat.xmpc1.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xptat.xmp2a $&@n.xdut.xcore.xptat.xmp2a.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xptat.xmp2a.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xptat.xmp2a.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xptat.xmp2a.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xptat.xmp2b $&@n.xdut.xcore.xptat.xmp2b.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xptat.xmp2b.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xptat.xmp2b.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xptat.xmp2b.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xptat.xmpc2 $&@n.xdut.xcore.xptat.xmpc2.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xptat.xmpc2.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xptat.xmpc2.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xptat.xmpc2.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xntc.xmp3a $&@n.xdut.xcore.xntc.xmp3a.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xntc.xmp3a.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xntc.xmp3a.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xntc.xmp3a.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xntc.xmp3b $&@n.xdut.xcore.xntc.xmp3b.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xntc.xmp3b.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xntc.xmp3b.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xntc.xmp3b.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xntc.xmpc3 $&@n.xdut.xcore.xntc.xmpc3.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xntc.xmpc3.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xntc.xmpc3.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xntc.xmpc3.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xntc.xmp4a $&@n.xdut.xcore.xntc.xmp4a.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xntc.xmp4a.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xntc.xmp4a.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xntc.xmp4a.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xntc.xmp4b $&@n.xdut.xcore.xntc.xmp4b.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xntc.xmp4b.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xntc.xmp4b.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xntc.xmp4b.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xsum.xmp5a $&@n.xdut.xcore.xsum.xmp5a.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xsum.xmp5a.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xsum.xmp5a.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xsum.xmp5a.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xsum.xmp5b $&@n.xdut.xcore.xsum.xmp5b.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xsum.xmp5b.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xsum.xmp5b.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xsum.xmp5b.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xsum.xmpc5 $&@n.xdut.xcore.xsum.xmpc5.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xsum.xmpc5.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xsum.xmpc5.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xsum.xmpc5.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xsum.xmp6a $&@n.xdut.xcore.xsum.xmp6a.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xsum.xmp6a.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xsum.xmp6a.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xsum.xmp6a.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xsum.xmp6b $&@n.xdut.xcore.xsum.xmp6b.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xsum.xmp6b.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xsum.xmp6b.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xsum.xmp6b.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xsum.xmpc6 $&@n.xdut.xcore.xsum.xmpc6.nsg13_lv_pmos[ids] $&@n.xdut.xcore.xsum.xmpc6.nsg13_lv_pmos[vds] $&@n.xdut.xcore.xsum.xmpc6.nsg13_lv_pmos[vgs] $&@n.xdut.xcore.xsum.xmpc6.nsg13_lv_pmos[vdss]" >> op_points.txt
echo "xptat.xmn1 $&@n.xdut.xcore.xptat.xmn1.nsg13_lv_nmos[ids] $&@n.xdut.xcore.xptat.xmn1.nsg13_lv_nmos[vds] $&@n.xdut.xcore.xptat.xmn1.nsg13_lv_nmos[vgs] $&@n.xdut.xcore.xptat.xmn1.nsg13_lv_nmos[vdss]" >> op_points.txt
echo "xptat.xmn2a $&@n.xdut.xcore.xptat.xmn2a.nsg13_lv_nmos[ids] $&@n.xdut.xcore.xptat.xmn2a.nsg13_lv_nmos[vds] $&@n.xdut.xcore.xptat.xmn2a.nsg13_lv_nmos[vgs] $&@n.xdut.xcore.xptat.xmn2a.nsg13_lv_nmos[vdss]" >> op_points.txt
echo "xptat.xmnx $&@n.xdut.xcore.xptat.xmnx.nsg13_lv_nmos[ids] $&@n.xdut.xcore.xptat.xmnx.nsg13_lv_nmos[vds] $&@n.xdut.xcore.xptat.xmnx.nsg13_lv_nmos[vgs] $&@n.xdut.xcore.xptat.xmnx.nsg13_lv_nmos[vdss]" >> op_points.txt
echo "xptat.xmnc2a $&@n.xdut.xcore.xptat.xmnc2a.nsg13_lv_nmos[ids] $&@n.xdut.xcore.xptat.xmnc2a.nsg13_lv_nmos[vds] $&@n.xdut.xcore.xptat.xmnc2a.nsg13_lv_nmos[vgs] $&@n.xdut.xcore.xptat.xmnc2a.nsg13_lv_nmos[vdss]" >> op_points.txt
echo "xptat.xmnx2 $&@n.xdut.xcore.xptat.xmnx2.nsg13_lv_nmos[ids] $&@n.xdut.xcore.xptat.xmnx2.nsg13_lv_nmos[vds] $&@n.xdut.xcore.xptat.xmnx2.nsg13_lv_nmos[vgs] $&@n.xdut.xcore.xptat.xmnx2.nsg13_lv_nmos[vdss]" >> op_points.txt
echo "xptat.xmnd2a $&@n.xdut.xcore.xptat.xmnd2a.nsg13_lv_nmos[ids] $&@n.xdut.xcore.xptat.xmnd2a.nsg13_lv_nmos[vds] $&@n.xdut.xcore.xptat.xmnd2a.nsg13_lv_nmos[vgs] $&@n.xdut.xcore.xptat.xmnd2a.nsg13_lv_nmos[vdss]" >> op_points.txt
.endc
.end
