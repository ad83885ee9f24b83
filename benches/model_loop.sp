arete-ref model: ntc generator on the core
.include $HEADER
.include $NETLIST
.include $ROOT/cells/rhigh_strings.sp
vsup vdd 0 dc {vdd}
vam pg dc2 dc 0
xcore vdd 0 pg pcas ncas ng dc2 0 ncas2 ptat_gen
xntc vdd 0 pg pcas ng gn gn vbe vr2 ntc_gen
* the live state of benches/live_state.sp, on these top-level nodes
$LIVE_STATE

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc temp 0 70 5
let ipt = i(vam)
let vbe = v(vbe)
let vr2 = v(vr2)
wrdata loop.dat ipt vbe vr2
.endc
.end
