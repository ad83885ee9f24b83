arete-ref model: whole reference at both taps, at the reset code and the end codes
.include $HEADER
.include $NETLIST
.include $ROOT/cells/arete_ref.sp
vsup vdd 0 dc {vdd}
* one reference a tap and code (vreset0 to vhighest1), its select lines tied to the code
$REFERENCES
$LIVE_STATES

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc temp 0 70 5
wrdata whole.dat vreset0 vreset1 vlowest0 vlowest1 vhighest0 vhighest1
.endc
.end
