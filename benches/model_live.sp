arete-ref model: the loop with pwrdn enabled and startup live, and the copies at the top of both
.include $HEADER
.include $NETLIST
.include $ROOT/cells/rhigh_strings.sp
vsup vdd 0 dc {vdd}
* mn2's branch through an ammeter below pwrdn's switch
vam dcs dc2 dc 0
xcore vdd 0 pg pcas ncas ng dc2 sb1 ncas2 ptat_gen
xntc vdd 0 pg pcas ng gn gn vbe vr2 ntc_gen
xoff vdd 0 vdd pg pcas ncas ng gn dcs sb1 pwrdn
xstart vdd 0 vdd pg ncas2 gn vr2 startup
* both copies into r3, and each copy alone held at that top through an ammeter
xsum vdd 0 pg pcas gn top sum_out
xr3 top 0 $LADDER 0 r3_ladder
xsp vdd 0 pg pcas vdd topp sum_out
eheldp heldp 0 top 0 1
vip topp heldp dc 0
xsn vdd 0 vdd pcas gn topn sum_out
eheldn heldn 0 top 0 1
vin topn heldn dc 0
* the live state of benches/live_state.sp, on these top-level nodes
$LIVE_STATE

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc temp 0 70 5
let ipt = i(vam)
let vr1 = v(xcore.ns)
let vbe = v(vbe)
let vr2 = v(vr2)
let icopyp = i(vip)
let icopyn = i(vin)
wrdata live.dat ipt vr1 vbe vr2 icopyp icopyn
.endc
.end
