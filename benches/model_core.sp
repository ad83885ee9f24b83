arete-ref model: ptat core alone
.include $HEADER
.include $NETLIST
vsup vdd 0 dc {vdd}
* mn2's branch through an ammeter, as pwrdn returns it to pg when enabled
vam pg dc2 dc 0
xcore vdd 0 pg pcas ncas ng dc2 0 ncas2 ptat_gen
.nodeset v(ng)=0.15 v(ncas)=0.35

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc temp 0 70 5
let vr1 = v(xcore.ns)
let ipt = i(vam)
wrdata core.dat vr1 ipt
.endc
.end
