* live state of arete_ref instance xdut at 0 c, midway between the sign-off corners
* from these the first newton try of a cold point at 0 c converges in 40 to 60
* iterations, where gmin stepping takes 600 to 900. above about 20 c the try fails on the
* extracted blocks whatever the nodesets (at 27 c because of ntc_gen's two dummy npn13g2
* units), and gmin stepping takes over
* without the start-up's sense stack, the mirror outputs or mpb1's stack the try failed
* at some corner or mismatch sample, and a nodeset on j1 made it fail more often

* mirrors, cascodes and the ota
.nodeset v(xdut.xcore.pg)={vdd-0.42} v(xdut.gn)={vdd-0.43} v(xdut.xcore.dc2)={vdd-0.43}
.nodeset v(xdut.xcore.pcas)={vdd-0.55} v(xdut.xcore.ncas)=0.35 v(xdut.xcore.ng)=0.15
.nodeset v(xdut.xcore.ncas2)=0.59 v(xdut.xcore.xptat.dc2b)=0.42
.nodeset v(xdut.xcore.xptat.pa)={vdd-0.185} v(xdut.xcore.xptat.pb)={vdd-0.185}
.nodeset v(xdut.xcore.xptat.d2)=0.2 v(xdut.xcore.xptat.ns)=0.054
.nodeset v(xdut.xcore.xntc.oa)={vdd-0.28} v(xdut.xcore.xntc.p3)={vdd-0.18}
.nodeset v(xdut.xcore.xntc.tail)=0.47
.nodeset v(xdut.xcore.xsum.p5)={vdd-0.185} v(xdut.xcore.xsum.p6)={vdd-0.18}

* mpb1's stack under pcas
.nodeset v(xdut.xcore.xptat.pb1a)={vdd-0.016} v(xdut.xcore.xptat.pb1b)={vdd-0.034}
.nodeset v(xdut.xcore.xptat.pb1c)={vdd-0.056} v(xdut.xcore.xptat.pb1d)={vdd-0.082}
.nodeset v(xdut.xcore.xptat.pb1e)={vdd-0.118}

* branches and r3's top
.nodeset v(xdut.xcore.vbe)=0.62 v(xdut.xcore.vr2)=0.61 v(xdut.xcore.top)=0.72

* start-up, live
.nodeset v(xdut.xcore.xstart.live)={vdd} v(xdut.xcore.xstart.u1)={vdd}
.nodeset v(xdut.xcore.xstart.e)=0
.nodeset v(xdut.xcore.xstart.e1)={vdd-0.067} v(xdut.xcore.xstart.e2)={vdd-0.045}
.nodeset v(xdut.xcore.xstart.e3)={vdd-0.03} v(xdut.xcore.xstart.e4)={vdd-0.018}
.nodeset v(xdut.xcore.xstart.e5)={vdd-0.009}
