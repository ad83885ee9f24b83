* live state of arete_ref instance xdut, as the start-up leaves it
.nodeset v(xdut.xcore.pg)={vdd-0.45} v(xdut.gn)={vdd-0.45} v(xdut.xcore.ng)=0.15
.nodeset v(xdut.xcore.vbe)=0.65 v(xdut.xcore.pcas)={vdd-0.75} v(xdut.xcore.ncas)=0.35 v(xdut.xcore.vr2)=0.62
