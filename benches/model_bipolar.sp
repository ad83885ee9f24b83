arete-ref model: q1, four npn13g2, at two currents
.include $HEADER
.include $NETLIST
.param i_ref=100n
ia 0 va dc {i_ref}
ib 0 vb dc {2*i_ref}
xqa1 va va 0 0 npn13G2 selft=0
xqa2 va va 0 0 npn13G2 selft=0
xqa3 va va 0 0 npn13G2 selft=0
xqa4 va va 0 0 npn13G2 selft=0
xqb1 vb vb 0 0 npn13G2 selft=0
xqb2 vb vb 0 0 npn13G2 selft=0
xqb3 vb vb 0 0 npn13G2 selft=0
xqb4 vb vb 0 0 npn13G2 selft=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc temp 0 70 5
let vbea = v(va)
let vbeb = v(vb)
wrdata bipolar.dat vbea vbeb
.endc
.end
