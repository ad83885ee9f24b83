* live state of arete_ref instance xdut, as the start-up leaves it
* ncas at its live value at tt: from 0.35, the 0 c point of the vref sweep at
* ff_hot_passives_wcs, sel 1, failed gmin stepping and a transient operating point then
* settled in a false state
.nodeset v(xdut.xcore.pg)={vdd-0.45} v(xdut.gn)={vdd-0.45} v(xdut.xcore.ng)=0.15
.nodeset v(xdut.xcore.vbe)=0.65 v(xdut.xcore.pcas)={vdd-0.75} v(xdut.xcore.ncas)=0.3 v(xdut.xcore.vr2)=0.62
* r3's top: without it gmin stepping settled one tt sample's first point at 0 c and 1.08 v
* with the whole ladder low (VREF 0.445 V, V(R1) live)
.nodeset v(xdut.xcore.top)=0.72
