arete-ref model: r2 string and r3 ladder at their currents
.include $HEADER
.include $NETLIST
* r2 and r3 as strings of the one unit, which the drawn ntc_gen and trim_ladder no longer
* carry as subcircuits once extracted
.include $ROOT/cells/rhigh_strings.sp
.param i_r2=100n i_r3=200n
i2 0 a2 dc {i_r2}
xr2 a2 0 0 r2_string
i3 0 a3 dc {i_r3}
xr3 a3 0 $LADDER 0 r3_ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc temp 0 70 5
let v2 = v(a2)
let v3 = v(a3)
wrdata resistors.dat v2 v3 $LADDER
.endc
.end
