Design failures
===============

Each entry gives the failing case, its cause and its fix. Bench figures come from
``signoff sim signoff/arete_ref.toml BENCH --corner CORNER --samples 0`` on the
schematic, at the state of the circuit described in the entry. Figures named as an
operating point come from a hand-run ngspice operating point of the same netlist at that
corner.

No cascode on MN1
-----------------

:Case: The plan places an NMOS cascode on each pair device. With MN1 diode-connected
   in weak inversion, ng sits at 0.17 V at tt and 0.21 V at ss_cold (operating point,
   vref bench). A cascode above MN1 needs its own gate-source voltage plus MN1's
   saturation voltage below ng, which is not available.
:Cause: A diode-connected device sets its drain at its own gate voltage, so a cascode
   on it has no headroom in weak inversion.
:Fix: MN1 stays a plain diode and only MN2 is cascoded (MNC2). Its gate ncas comes from
   a replica (MNB2 over MNB3) that places MN2's drain near ng plus V(R1), so both pair
   devices see nearly the same VDS (11 mV apart at ss_cold, 47 mV at ff_hot). The
   replica was later replaced by a cascode pair, see "PTAT pair in moderate inversion".

R2/R1 from the bipolar alone
----------------------------

:Case: R2 of 171 units (R2/R1 = 8.1) gives 84 ppm/C box drift at tt on the present
   circuit (vref bench, tt, unit count changed by hand in a copy of the project).
:Cause: V(R1) is 63 mV at tt, not U_T ln 8 = 53.8 mV, because of the pair's slope factor
   and DIBL, so the PTAT slope differs from the ideal law.
:Fix: R2 was set from the whole circuit's box drift at tt. Scans at 160, 163 and 166
   units gave 21, 9 and 37 ppm/C on the 0.6 V tap (vref bench at tt, on the circuit as it
   stood before the OTA and bias changes below), and 163 units was kept. R3 was then
   set to 109 units with the low tap at 93 units, which puts the taps at 0.603 V and
   0.707 V at tt.

Pins held at the corner supply in the vref sweeps
-------------------------------------------------

:Case: In the supply-end sweeps of the vref bench, VREF fell from 0.601 V at 0 C to
   0.585 V at 70 C at ss and 1.32 V, while an operating point at the same condition gave
   0.602 V.
:Cause: en and sel were driven from fixed sources at the corner supply of 1.08 V, so at
   1.32 V the power-down PMOS clamps (gate en) had 0.24 V of gate drive and pulled on
   pg, pcas and gn.
:Fix: In every bench that moves vdd, en and sel follow vdd through a controlled source
   and a 10 kohm source resistance.

Start-up flag floating on the supply ramp
-----------------------------------------

:Case: Ramp at ss_cold: VREF settled 102 us after vdd crossed 1.08 V. The circuit stayed
   dead for about 80 us after the ramp.
:Cause: During the ramp the start-up flag (live) followed about 0.58 vdd, coupled up by
   the well junction of MPU and the gate of MPJ1. MPJ1 then injected only a few nA into
   ng, which was too little to pull pcas down through MNB1 and open the cascodes.
:Fix: A 150 fF MIM capacitor from live to vss holds the flag low on the ramp. The ramp at
   ss_cold then settled in 27 us.

OTA loop phase margin
---------------------

:Case: Loop bench with the OTA tail a full pair unit (5u/10u), 2u/8u mirror loads and a
   1.9 pF Cc: phase margin 15 degrees at tt, 17 at ss_cold and 14.6 at ff_hot, unity
   gain at 220-370 kHz.
:Cause: The R2 node (4.6 Mohm with the string's own capacitance and the OTA input gate)
   places a second pole near 150-230 kHz, below the crossover.
:Fix: The tail was cut to an eighth of a pair unit (0.625u/10u), the mirror loads to
   1u/4u (mirror pole 4 times higher) and Cc raised to 2.4 pF (40 um x 40 um MIM). The
   margin is now 65.5 degrees at ff_hot, the worst corner, with unity gain at 80 kHz.

PMOS mirror headroom at ss_cold
-------------------------------

:Case: Operating point at ss_cold, 1.08 V, sel = 1: MP1, MP2, MP3, MP5 and MP6 had a VSD
   of 0.098-0.108 V against a saturation voltage of 0.118-0.127 V.
:Cause: pcas sat only 0.108 V below the mirror gates' source drop, because the bias diode
   MPB1 ran at the cascodes' own current density.
:Fix: MNB1 was doubled (2.5u/10u), which doubles the current in MPB1. MNB2 and MNB3 were
   doubled with it so that ncas does not move. The mirrors now have 0.16-0.17 V and the
   output cascodes 0.21-0.22 V at ss_cold.

Slow restart after a short supply drop
--------------------------------------

:Case: Found in the review of the architecture changes. After VREF had settled, vdd was
   dropped to 0 V for 2 us and ramped again in 10 us (restart bench). At ss_cold VREF
   settled 168 us after the second crossing of 1.08 V, against the 200 us limit.
:Cause: The flag capacitor keeps 0.16-0.25 V through the drop, so the flag releases
   early on the second ramp. The NTC sense (MNE) was gated by vbe, which reaches 0.545 V
   at 1/25 of the operating current, so it released while the NTC branch was still
   nearly off, and the OTA then slewed gn alone.
:Fix: MNE senses V(R2), which is linear in I_NTC, through a new ntc_gen port vr2. The
   restart bench now settles in 31 us at ss_cold. The case stays as the project's own
   row wake_restart at every corner.

Operating point lost in mismatch samples
----------------------------------------

:Case: vref bench at tt with 100 mismatch samples: six samples (8, 11, 26, 38, 70 and 93)
   never left the operating point. Their logs show a singular matrix in the resistor
   strings, then a NaN in the bipolar's temperature limiting, then failed gmin and source
   stepping and a transient operating point that did not finish in minutes.
:Cause: The self-heating network of npn13G2 returned NaN in the first Newton steps.
:Fix: Q1 runs with the kit's self-heating switch off (selft=0). The heating is about
   1 mK at the NTC branch's current. Sample 8 then converges through source stepping.

Operating point lost with a fuller nodeset
------------------------------------------

:Case: With nodesets added on internal nodes (ns, d2, the start-up flag live and e) the
   vref bench at tt, sel = 0, failed its operating point ("timestep too small"), and a
   psrr run at tt was still in its operating point after 26 minutes. A nodeset on live
   alone made the operating point fail at ff_hot (hand-run operating points, both taps,
   every corner).
:Cause: Not found in full. The start-up nodes are held only by leakage when live, so
   forcing them gives Newton a poor start, and the failures were not repeatable run to
   run while the bipolar's self-heating was on (see the next entry).
:Fix: Every bench uses one nodeset of six nodes plus V(R2) (``benches/live_state.sp``).
   It converged in hand-run operating points at every corner and both taps, and in
   every run of the whole CI.

Nodeset on a net that is not there
----------------------------------

:Case: After gn became a port of arete_ref_core, the psrr bench stopped with
   ".nodeset syntax error" on ``v(xdut.xcore.gn)``, and the other benches dropped that
   nodeset with only a warning.
:Cause: arete_ref ties go and gn to one net of its own, so the net is ``xdut.gn``.
:Fix: The nodesets name ``xdut.gn``.

Tap read as text
----------------

:Case: ``signoff sim ... wake --at sel=0`` gave no value at any corner: the post refused
   SIGNOFF_SEL='0.0'.
:Cause: The post compared the setting with the strings 0 and 1, while an ``--at`` value
   reaches it as a number written 0.0.
:Fix: The post reads the setting as a number and accepts exactly 0 or 1. Tests cover 1.0
   (accepted) and 0.5, nan, 2, an empty string and a word (refused).

Power-down clamp on vref
------------------------

:Case: Crossing ff, 70 C, 1.32 V with res, cap and hbt wcs: box drift 240 ppm/C on the
   0.6 V tap, with VREF bending down by about 5 mV between 30 and 70 C (vref bench,
   ``signoff sim crossings/crossings.toml vref``, circuit as first landed).
:Cause: The power-down clamp on vref, an off 0.5u/0.5u NMOS with 0.6 V across it,
   leaked about 1.5 nA at ff and 70 C into the tap's 3.3 Mohm, and the leakage grows
   exponentially with temperature. R2/R1 had been set at tt against that bend.
   Without the clamp, the same netlist gave 45 ppm/C at that crossing and 42 ppm/C at
   tt.
:Fix: The clamp is removed. In power-down R3 pulls vref to vss through the tap switch
   (2.7 Mohm with the 1 pF load, under 20 us), and the idd bench still finds vref
   within 5 % of its tap of vss.

PTAT pair in moderate inversion
-------------------------------

:Case: Resistor corner alone at tt: drift 95 ppm/C with res wcs and 162 ppm/C with res
   bcs, against 8 ppm/C with every passive typical; drift 172 and 256 ppm/C at the two
   crossings of transistors against passives (vref bench at the corners of
   crossings/crossings.toml, circuit as first landed).
:Cause: V(R1) stood 17 % above U_T ln 8 at tt, and its slope 31 % above, because MN1 ran
   in moderate inversion. The excess grows with the current, which moves by -20 % and
   +33 % with the resistor corner, so the PTAT slope moved by -4 % and +7 %. V_BE's own
   current dependence adds about a fifth of that. Gate transconductance over drain
   current from operating points of the vref netlist, MN1 against one MN2 unit:

   ========= ============== ===============
   corner    before (1/V)   after (1/V)
   ========= ============== ===============
   tt        26.3 / 31.2    29.7 / 31.8
   ss_cold   30.3 / 34.5    33.4 / 35.0
   ff_hot    20.9 / 26.7    24.5 / 27.6
   ========= ============== ===============

   Taking the MN2 unit as the weak-inversion reference, the ratio gives an inversion
   coefficient for MN1 of about 0.22, 0.16 and 0.35 before and 0.08, 0.05 and 0.14
   after.
:Attempts: Each was run with the vref bench at tt, the locked corners and the resistor
   and passive crossings, in a scratch copy of the project.

   1. Units of 20u/2.5u (W/L 8, same area). MN1 reached weak inversion, but its gate
      voltage, which is also its drain voltage, fell to 22 mV at ff, 70 C with passives
      wcs. MN1 went into triode while the old replica held MN2's drain 150 mV higher,
      and drift reached 1800 ppm/C there.
   2. Units of 7u/7u and 10u/5u with the old replica. The resistor sensitivity halved,
      but MN2's drain sat 45 to 70 mV above MN1's, and the pair's current rises about
      0.7 % for each 10 mV of drain voltage in weak inversion at every length from 3.5
      to 10 um (dc sweep of single devices at tt). VREF turned up above 50 C at ff.
   3. A replica with a copy of R1 and a half-unit diode, fed from the pcas bias. The
      copy of ng at pcas's drain voltage carried 12 to 44 % more than intended, and the
      diode-connected cascode copy sat 23 mV off its partner through drain-induced
      barrier lowering, so the drains were still 10 to 47 mV apart.
   4. A source follower between MN1's drain and gate, to give MN1 a drain voltage above
      its gate. The follower's gate-source voltage moved from 0.1 V at ff, 70 C to
      0.3 V at ss, 0 C, which either starved MN1 at ff or left MNC2 without headroom at
      ss, and the local loop needed about 1 pF on MN1's drain. Not kept.
:Fix: MN1 gets a diode-connected unit MNX on top, and MN2's cascode MNC2 is a set of
   such units with their gates on MNX's (ncas). The cascode pair follows the same law as
   the pair, so MN2's drain sits about one V(R1) above MN1's and both pair devices see
   one drain voltage. With eight units the drains were 3 to 15 mV apart; six units are
   kept, see "Drift at ff_hot held by clamp leakage". The pair units are
   8.5u/5.8u (49 um2, W/L 1.5). Deeper inversion levels were tried in attempt 1; with
   MN1's drain at its gate voltage, W/L above about 1.5 puts that drain below 2 U_T at
   ff and 70 C. The start-up now injects into ncas, which MNX carries into MN1. R2 was
   reset to 182 units from the box drift at tt (176 and 182 units gave 69 and 29 ppm/C
   on the 0.6 V tap), where the slope at ss_cold and at the resistor corners moves in
   opposite directions. R3 was then set to 118 units with the low tap at 101. The
   resulting drift over every corner of crossings/crossings.toml is in the crossings
   document.

Power-down current through MN2's branch
---------------------------------------

:Case: With the pair and cascode units of the entry above, power-down current at tt rose
   from 4.0 to 8.8 nA against the 10 nA budget, and to 80 nA at ff, 70 C, 1.32 V with
   passives wcs (idd bench, and a power-down operating point of the same netlist).
:Cause: The clamp holds pg at vdd, and the eight cascode units and eight pair units, all
   off with low thresholds and a W/L of 1.5 each, leaked 5.4 nA at tt and 37 nA at ff
   from pg to vss. The gn clamp fed the same path through the start-up's gn-to-pg switch.
   MNB1 leaked from the pcas clamp.
:Fix: A PMOS switch in pwrdn (MPSW, gate on the inverted enable) joins MNC2's drains to
   pg only while enabled, and an NMOS footer (MNSW, gate on en) returns MNB1 to vss only
   while enabled. MPSW is 4u/0.5u and drops 1.6 mV at ss, 0 C, 1.08 V with passives
   bcs, the largest current. With the start-up and inverter changes below, power-down
   current is 0.5 nA at tt and 6.1 nA at ff_hot (idd bench).

Drift at ff_hot held by clamp leakage
-------------------------------------

:Case: Found in the review of the changes above. At ff and 70 C the off clamps on ng
   and ncas (0.5u/0.5u) leaked 1.65 and 2.01 nA out of MN1's branch, which lowered
   V(R1) by 0.76 mV at 70 C and by 0.05 mV at 0 C. Without them, drift was 144 ppm/C at
   ff_hot and 185 ppm/C at ff, 70 C, 1.32 V with passives wcs, against 66 and 77 ppm/C
   with them (vref bench on copies without the two clamps).
:Cause: The leakage hid a rising slope. MNX and eight MNC2 units placed MN2's drain
   about 10 mV too high at ff and 70 C (d2 - ng 79.4 mV against V(R1) 69.1 mV), through
   MNC2's larger drain voltage, while MN1's drain sat at only 2.6 U_T.
:Fix: MNC2 is six units, which puts the pair's drains -4 to +7 mV apart over every
   corner of the drift runs, and both clamps are minimum length, which leak about a
   tenth as much. Drift with the clamps is 75 ppm/C at ff_hot and 80 ppm/C at ff, 70 C,
   1.32 V with passives wcs, and without them 80 and 88 ppm/C (vref bench, R2 at 182
   units). R2 at 185 and 188 units gave 102 and 127 ppm/C at the second corner.

Start-up current when live at ff_hot
------------------------------------

:Case: 12.2 nA at ff_hot against the 5 nA budget (idd bench).
:Cause: MPE carried 8.1 nA, 4.5 % of MP1 against the 3 % its size gives, and MND and MNC
   (0.5u/4u) leaked 2 nA each into MPU. In the kit's models a longer NMOS has a lower
   threshold: at ff and 70 C with 1.32 V across it, a 0.15u/0.13u device leaks 0.29 nA,
   a 0.5u/0.5u one 4.3 nA and a 0.5u/4u one 2.0 nA (operating points of single devices).
:Fix: MPE as six 0.15u/10u devices, and MND, MNC and MNE at minimum length. The
   start-up draws 1.2 nA at tt and 3.6 nA at ff_hot (idd bench).

NTC sense blind at ff_hot
-------------------------

:Case: In a dc sweep of V(R2) at ff_hot, the sense node e crossed vdd/2 at 0.015 V, so
   the sense never held the start-up.
:Cause: MNE (1u/1u) leaked about 7 nA, as much as MPE supplies.
:Fix: MNE is 0.3u/0.13u. The trip point is 0.12, 0.22 and 0.32 V of V(R2) at ff_hot, tt
   and ss_cold, against a live V(R2) of 0.49 to 0.62 V.

Power-down current in gates and inverters
-----------------------------------------

:Case: 50.3 nA at ff_hot in power-down, of which the start-up's enable inverter took
   13.5 nA and pwrdn's 6.8 nA (power-down operating point of the idd bench's netlist).
:Cause: MNC's gate (2 um2, on in power-down) drew 9.1 nA of tunnelling current, each
   0.5u/0.5u inverter NMOS leaked 4.3 nA, and MPJ1's gate drew 1.0 nA from the flag.
:Fix: Inverters of 0.15u/0.5u PMOS and 0.15u/0.13u NMOS in startup, pwrdn and sum_out,
   and MPJ1 at 0.15u/4u. Moving the en switch of the injection to the supply side was
   tried and dropped: the charging of j1 on the en edge lifted the flag by 70 mV through
   MPJ1's gate and slowed the wake at ss_cold from 23.4 to 37.0 us.

Undershoot of ncas on wake
--------------------------

:Case: ncas fell to -0.26 V for about 1.5 us on the en edge at ss_cold, -0.13 V at
   ff_hot, and -0.24 V for 6.4 us at the end of the supply ramp at ss_cold (wake and
   ramp benches with ncas saved, circuit as first landed).
:Cause: MPB2, the only device between pcas and ncas, turned on while pcas fell at about
   1 V/us just after the clamp released ncas.
:Fix: None was needed then: at ff_hot every n+ junction on ncas and nr was forward
   biased, but with peak currents of 0.05 pA and less than one electron of charge per
   event, and MNCNC's reverse conduction pulled ncas back within 1.5 us. MPB2 is gone
   with the cascode pair, and ncas now stays above -0.1 mV on the en edge and the ramp
   at tt, ss_cold and ff_hot; the lowest node is dc2 at -8 mV at ss_cold.

Mismatch rows at one crossed corner only
----------------------------------------

:Case: The first CI run of ``signoff/arete_ref_crossed.toml`` reported vref_low and
   vref_high at ss, 0 C, 1.08 V with passives bcs only.
:Cause: A row with samples and no corner list runs its mismatch at one corner, and the
   configuration has no tt.
:Fix: Both rows name the two crossed corners.

Mismatch samples stuck in the transient operating point
-------------------------------------------------------

:Case: The first whole CI run on the circuit above was stopped after 24 minutes: two
   of the 100 vref samples at tt (97 and 100) had run for 16 minutes each. The other
   rows were met.
:Cause: At the start of the second temperature sweep (vdd set to 1.08 V), gmin and
   source stepping both failed, with singular-matrix warnings on inner nodes of the
   rhigh strings, and ngspice fell back to a transient operating point that did not end.
:Fix: The vref bench sets ``option rshunt=1e14``. Sample 97 then ran in 6 s, and its
   VREF moved by 1.4 uV. 100 samples at tt took 2.5 minutes. The shunts were later
   replaced by a fresh start of every sweep (see the false state of one mismatch sample
   below).

Node shunts in the wake bench
-----------------------------

:Case: With the same option in the wake bench, the next CI run gave no value for the
   wake at ss_cold on the 0.7 V tap and for 3 of the 90 mismatch wakes ("timestep too
   small" at about 32 us, at Q1 and at en).
:Cause: Not found. The wake bench's operating point had never stalled without the
   shunts.
:Fix: The wake bench has no shunts. Its transients and operating points then completed
   in every CI run.

A planted fault that a dead circuit hides
-----------------------------------------

:Case: A first second circuit fault, the OTA's inputs swapped, made the reference latch
   at 0.87 to 1.08 V. The loop bench's post refused the dead reference, so the phase
   margin row got no value, and signoff counted that as no catch (a run of the fault
   check on a trimmed configuration).
:Cause: Every post refuses to give a value for a dead circuit, by design, so a fault
   must move a figure of a live one.
:Fix: The planted fault returns Cc to vss instead (cc_to_vss), which leaves the
   reference live and gives 21, 15 and 28 dB of PSRR at tt, ss_cold and ff_hot.

Wire-load estimates in the drawn core's schematic
-------------------------------------------------

:Case: The first LVS of the drawn PTAT core failed before matching, because the
   schematic held the eight ``cparasitic`` wire-load estimates, which no layout draws.
:Cause: The estimates stood in for wiring that did not exist yet.
:Fix: The estimates were removed from ``ptat_gen``. Its wiring now comes from the
   extracted netlist, which every configuration simulates (ng 91 fF, d2 53 fF, pcas
   45 fF, ncas 39 fF and pg 33 fF, against the 5 to 10 fF estimated).

DRC of the first drawn core
---------------------------

:Case: The first drawing of the PTAT core had 25 DRC errors in the kit's deck: 13 of
   pSD.b, 8 of M1.d, one of M2.d, two of M3.d and one of V1.a.
:Cause: The pmos cells draw their own pSD 0.18 um past the active, so neighbours 0.6 um
   apart left 0.24 um notches. Lone 0.29 um pads (port labels and the via stacks at R1)
   are under the minimum area of Metal1 (0.09 um2) and of Metal2 and Metal3
   (0.144 um2). Two stubs of vss 0.19 um apart on one track gave two overlapping vias,
   which merge into a via of the wrong size.
:Fix: One pSD rectangle bridges neighbouring pmos devices. Metal1 pads are 0.31 um and
   stack pads 0.4 um square. Stubs of one net closer than 0.6 um on a track share one
   pad and one via. The second drawing had no DRC error and matched in LVS.

False state of one mismatch sample with the extracted core
----------------------------------------------------------

:Case: In the first whole CI run with the extracted PTAT core (revision 5dfe8b2),
   vref_low at tt was 0.5486 V against at least 0.57 V. Sample 70 of 100 gave 0.548 V
   at 1.32 V and 0 C and 0.452 V at 1.12 V in the supply sweep. The other 99 lay
   between 0.579 and 0.607 V.
:Cause: Each sweep of the vref bench started from the last point of the one before
   (70 C and another supply). There gmin and source stepping failed, and ngspice's
   transient operating point settled in a false state with V_BE at 0.12 to 0.30 V,
   which the next points carried along. It is no state of the circuit: a fresh
   operating point of the same sample at 1.32 V and 0 C gives 0.5995 V, and so does
   a 1 ms transient from a 10 us supply ramp. Restarting each sweep after a fresh
   operating point with the node shunts still on gave the same false state, and
   without them it did not.
:Fix: Every sweep of the vref bench starts from ``reset`` with the supply altered, so
   its first point is solved afresh, and the 1e14 ohm node shunts were removed. None of
   the 100 tt samples then fell back to a transient operating point, sample 70 gave
   0.598 V at least, and vref_low at tt was 0.5821 V (``signoff sim`` at tt with 100
   samples). A separate operating point before each sweep was tried first and dropped,
   because the sweep solves its first point from scratch anyway. Without it, sample 70
   ran in 12 s instead of 24 s with the same result.

A function row that could only fail by giving no value
------------------------------------------------------

:Case: With R2 planted at 162 units in place of 182 (fault r2_units_162), VREF settled
   6.2 to 6.8 % high at every corner, and function_corners gave no value rather than a
   missed figure (wake at tt, ss_cold and ff_hot in a copy of the project).
:Cause: The wake post withheld every figure once the live operating point lay more than
   5 % from its tap, because the settling time is only measured inside that window. The
   VREF error therefore never reached the ±5 % limit with a value, and signoff counts a
   row without a value as no catch of a planted fault.
:Fix: The post gives the VREF error of any settled record (its end within 0.1 % of the
   live operating point, and still over the last 50 us), and withholds only the settling
   time outside the 5 % window. The planted fault then misses function_corners with
   6.3, 6.8 and 6.8 % at tt, ss_cold and ff_hot.

A trim code that selected no trim point
---------------------------------------

:Case: In the first 30-sample run of the trim bench at tt, samples 3, 4 and 9 gave VREF
   4 to 12 % off its trim point at code 15 (``signoff sim`` of the trim bench at tt
   with 30 samples, in a scratch configuration). Every select line read 0 V.
:Cause: The bench's select sources compared the code parameter with each line's index
   by ``code == 15``. A code given by ``alterparam`` was not exactly 15 after the reset,
   so no line was driven and the mux output floated.
:Fix: Each select source compares within half a step (``abs(code - 15) < 0.5``). The
   trim bench also prints the offset of VREF through the mux from its trim point, which
   an own row holds within 0.05 %.

Select lines that followed the sweep variable
---------------------------------------------

:Case: With the select lines driven by behavioural sources that switch to a second code
   at a time ``tstep`` of 1 s, VREF in every temperature sweep of the trim bench fell by
   4 % (0.6 V tap) and 9 % (0.7 V tap) between 17.5 C and 35 C, while V(R1) went on
   smoothly (trim bench at tt, 30 samples, scratch configuration).
:Cause: In a dc sweep the ``time`` of a behavioural source does not stay at zero, so the
   switch to the second code, which was never meant to happen in a dc analysis, took
   place part way through the sweep and left the mux without a selected point.
:Fix: Static codes come from ``benches/trim_code.sp``, whose sources follow the voltage
   of ``vcode`` and never the time, so a dc sweep of ``vcode`` also steps the code. Only
   the settling bench, a transient, uses ``benches/trim_step_code.sp`` with its switch
   in time.

Two decks of one sample that did not agree to 20 uV
---------------------------------------------------

:Case: The trim bench reads the trim points from one operating point, searches, and
   then simulates the code found in a second deck. To prove that both decks drew the
   same mismatch sample, it compared the trim point at the code found in both. At
   ff_hot every sample failed that check on the 0.7 V tap by 37 to 47 uV (scratch
   configuration, 30 samples).
:Cause: With sel high the 0.7 V window carries vref's load and the select switches'
   leakage, which moves its trim point by about 0.006 % at ff. The trim point is not a
   quantity that stays fixed across the two decks.
:Fix: The check compares V(R1), which no code or select changes and another mismatch
   draw moves by about half a millivolt, within 2 uV. The trim point's shift is printed
   as ``point_shift0_pct`` and ``point_shift1_pct``.

A settling bench that did not step
----------------------------------

:Case: The trim settling bench reported 36.26 us at ss_cold on the 0.7 V tap, and VREF
   ended 7.96 % below its value at code 24 (trim_settle at ss_cold, revision cc8282a,
   found by the review of the trim).
:Cause: The select sources of the bench wrote each line's level as a brace expression
   inside a behavioural source. ngspice pastes such an expression as text, so its
   ternary took in the rest of the line and the old line (code 8) stayed high. Two trim
   points of each window were shorted, and the post judged the band around the
   record's own end.
:Fix: Each level is a parameter of its own. The post requires the old line low, the
   new one high and the record's end within 0.05 % of the operating point at the new
   code. ss_cold then settles in 35.8 us.

A wake that settled 0.1 % below its own operating point
-------------------------------------------------------

:Case: With the trim ladder, the wake bench at ff_hot on the 0.6 V tap ended at
   0.603887 V against 0.604541 V from the operating point of the same netlist, so the
   function and wake rows at ff_hot and at tt, 70 C, 1.08 V gave no value (CI run on
   cc8282a). A transient with en high from the start stayed at 0.604541 V.
:Cause: The current of R3's ladder fell from its top to its bottom by 0.16 %, about
   0.4 nA, in the transient only. The kit's compiled rhigh model has two internal nodes
   a unit, and ngspice keeps gmin (1e-12 S) on them to ground in a transient, which
   drains about 1 pA a unit at 0.6 V. With 358 units in R3 the error reached the bench's
   0.1 % match, where 118 units had stayed under it.
:Fix: The wake, ramp, restart, settling and mixed-signal benches set gmin to 1e-15 S
   just before their transient, and the wake at ff_hot then ends at 0.604542 V. Their
   operating points keep the default. The same setting for every bench was tried first:
   the trim step sweep then gave a false point at ss_cold and stalled at the slow
   crossed corner, and the run of the three corners took 30 % longer (CI run on
   d81acfd).

A trim step sweep that stalled
------------------------------

:Case: The trim_steps bench swept the code source in one dc sweep. At ss_cold on the
   0.6 V tap code 12 read 0.019 V with V(R1) at 0.108 V, a point that belongs to no
   state of the circuit (CI run on d81acfd), and at ss, 0 C, 1.08 V with passives bcs
   the sweep stalled for over ten minutes on the 0.7 V tap. An operating point at code
   0 or 16 at that corner converged in under 4 s.
:Cause: The code switches the select lines at once, so each sweep point starts from a
   solution with another trim point on the output. A crossover of neighbouring lines
   in quarter-code steps was tried and still stalled at the crossed corner.
:Fix: One operating point a code, set by ``alter`` of the code source, 77 s a run.

Power-down current of the select inverters
------------------------------------------

:Case: Power-down current at ff_hot was 16.06 nA with the trim mux, against 6.1 nA
   before and the 10 nA of the own row printed at every corner (CI run on cc8282a).
:Cause: The 32 select inverters run from vdd in power-down. 31 of them hold their
   minimum NMOS off across the supply, at about 0.29 nA each at ff_hot.
:Fix: The inverters' NMOS return through one footer that en cuts. Power-down current is
   then 6.95 nA at ff_hot and 0.64 nA at tt (idd bench). A stack of two NMOS in each
   inverter was tried first and left 9.6 nA.

A sweep that started in a false state
-------------------------------------

:Case: With the trim ladder, sample 11 of the 100 at tt solved the first point of the
   vref bench's sweep at 1.08 V and 0 C with the whole ladder low (VREF 0.466 V, V(R1)
   live at 53.6 mV) and reached the live state at the next point, so vref_low at tt read
   0.5528 V at mean - 3 sigma (CI run on 5015e29).
:Cause: Each sweep starts from a reset circuit and solves its first point from the live
   nodesets. The NTC branch can stay half off in that first solution, as sample 70 did
   before the shunts were removed (see "False state of one mismatch sample with the
   extracted core" above).
:Fix: The vref bench puts a 1e14 ohm shunt on every node, which moves VREF by 13 uV,
   and sample 11 then starts at 0.5957 V. A gmin of 1e-15 S set in the deck's control
   did not change that first point.

Trimmed accuracy at the fast, hot, low-supply crossing
------------------------------------------------------

:Case: At ff, 70 C and 1.08 V with passives wcs, a crossing of the crossings
   configuration that CI does not run, the trim bench (30 samples, revision 96026a4)
   gives a greatest trimmed error of +1.18 % at the 0.6 V tap and +1.23 % at the 0.7 V
   tap at mean + 3 sigma, against +1 %. The least is -0.37 %, and without mismatch the
   greatest is +0.80 % and +0.85 %.
:Cause: The search runs at the corner's supply, here 1.08 V, and VREF rises 0.72 % from
   1.08 to 1.32 V at this crossing (vref bench), where the other corners rise 0.2 to
   0.54 %. The low end of the supply range takes the trim and the high end the error.
:Fix: Not mended. It is listed in the pending list. A search at mid supply, or the line
   regulation at fast and hot (MPC1 in triode), would take it back inside 1 %.
   After the hot bend was mended (see "Hot bend at ff from the pair's drain voltage"),
   the same crossing gives -0.69 / +0.76 % and -0.67 / +0.72 % (trim bench, 30
   samples, revision ccdd782, every block extracted) with the line error unchanged at
   0.73 %, because the bend that raised VREF from 50 to 70 C is gone. It left the
   pending list. The line error itself comes from MN2's branch, not from MPC1 (see the
   pending rows of line regulation).

A mixed-signal run that lost its logic in another folder
--------------------------------------------------------

:Case: In a clean clone under a temporary folder with capitals in its name, the mixed
   bench gave no value: busy and done never rose, and ngspice reported that Icarus could
   not open ``.../build/rtl/trim_ctrl.vvp`` under the folder's name in lower case (CI run
   on 96026a4 from a clone made by ``mktemp -d``).
:Cause: ngspice lowercases the ``.model`` line, and with it the path in d_cosim's
   ``sim_args``. The clone in /work/runs/ci, all in lower case, had hidden it.
:Fix: The bench copies the compiled logic beside its deck and names it without a
   folder. From a clone under ``/tmp/CiCheckBThp`` the mixed bench then ends on the dc
   search's code 18.

Circuit faults that no longer reached the simulation
----------------------------------------------------

:Case: Once ntc_gen, startup and the trim ladder were simulated as extracted, the planted
   faults no_en_gating, cc_to_vss and trim_points_swapped, which patched the schematics
   ``cells/startup.sp``, ``cells/ntc_gen.sp`` and ``cells/trim_mux.sp``, changed nothing
   that any row simulates: every bench ran the drawn block, and the trim step rows still
   passed with the swapped points (trim_steps at tt, 0.6 V tap, on the unpatched
   layout).
:Cause: A patched schematic reaches only LVS once a block's layout key stands in the
   benches' configuration.
:Fix: Each fault patches the layout script of its block and is rebuilt by ``make
   layout``: MPJ2's gate on vss in the start-up, Cc's top plate on vss in ntc_gen, and
   the labels of the select lines of points 20 and 21 exchanged in the ladder. The
   swapped select lines give a least step of -0.248 % at the 0.6 V tap (trim_steps at
   tt in a patched copy), under the row's 0.24 %.

Sparse 1.3 on the extracted ladder
----------------------------------

:Case: With the drawn trim ladder and mux, the idd bench at tt took 834 s (13.9 min) and
   one operating point of the wake bench at tt, 0 C, 1.08 V took 3.5 min, against
   seconds before; a whole CI run would have taken hours.
:Cause: The extracted ladder and mux bring 3,487 capacitors, 2,876 of them between two
   signal nodes (bars of neighbouring units, the point lines over the array). With
   those capacitors tied to vss in a scratch copy of the netlist the same operating point
   took 22 s, and with Sparse's absolute pivot threshold lowered from its 1e-13 to 1e-20
   it took 4.5 s with the same VREF (0.596974 V), so the time went into the search for
   pivots above the default threshold. A relative threshold of 1e-6 or 1e-12 alone did
   not help (3.7 min).
:Fix: Every configuration that simulates the ladder sets ``pivtol=1e-20``. idd at tt
   then takes 12 s with the same figures (idd_off 0.625 nA against 0.623 nA), and the 32
   operating points of trim_steps at tt 103 s.

KLU and the self-heating of the extracted npn13G2
-------------------------------------------------

:Case: KLU, tried first for the same slowness (idd at tt in 64 s, same figures), found
   no live point at tt, 0 C, 1.08 V on either tap (wake bench: VREF 0.083 V and 0.007 V)
   and lost the operating point of code 7 in trim_steps at tt. A node shunt of 1e15 ohm
   and a pivot threshold of 0.1 mended the first and not the second, and which option set
   failed at code 7 changed from one set to the next.
:Cause: The extraction writes Q1 as ``npn13g2 nx=1`` without the schematic's selft=0, so
   the kit's self-heating network is back in every extracted run, and its NaN in the
   first Newton steps (see Operating point lost in mismatch samples) sent KLU to a
   singular matrix and a failed gmin and source stepping. With selft=0 put back by hand
   in a scratch netlist, code 7 converged under KLU.
:Fix: KLU was dropped for Sparse 1.3 with the lower pivot threshold above, which
   converged on every case that KLU lost. The dropped switch stands in the pending list
   as a tool item.

Metal3 riser beside the start-up
--------------------------------

:Case: The first DRC of the macro found one M3.b violation (Metal3 space under 0.21 um)
   at (51.86, 121.73) um: ptat_gen's vdd riser passed 0.08 um from a Metal3 bus at the
   start-up's right edge (signoff run of the macro configuration).
:Cause: The start-up stood on ptat_gen from its left edge, and the macro script refused
   only a riser that overlapped a leaf, not one that passed beside it.
:Fix: A leaf that stands on another ends 1 um left of its host's first port column, and
   the script refuses any riser within 1 um of a leaf that it passes. DRC then found
   nothing.

Macro metal outside the abstract
--------------------------------

:Case: The LEF check of the macro found 37 pieces of Metal3, one under each pin, under
   no PIN or OBS.
:Cause: The Metal3 obstruction stopped 1 um short of the pins' feet, so the 1 um of each
   riser between them was in neither.
:Fix: The obstruction reaches the pins' feet. The LEF check then passed with 37 pins.

An inner bus on a leaf's top edge
---------------------------------

:Case: In the first drawings of the start-up and the power-down, inner Metal3 buses ended
   on the leaf's top edge beside the raised port buses, where the macro script takes
   every Metal3 end as a port column.
:Cause: The port buses were raised to the top of the cell as it stood, and an inner bus
   already reached that height.
:Fix: The port buses are raised 0.6 um above everything else in the leaf, so that they
   alone set its top edge.

A ladder point without a bar under its mux column
-------------------------------------------------

:Case: The first drawing of the ladder stopped in its script with no bar of the last trim
   point under the last mux column.
:Cause: The via from a point's bar up to its Metal2 line looks for the bar within 0.8 um
   of the column, and the last column's line falls in the gap beside its bar.
:Fix: The bar's Metal1 is extended to the line where the line lies beside it.

Window outputs coupled to each other
------------------------------------

:Case: The window outputs tap_low and tap_high, in the first drawing of the ladder, were
   coupled by 25.9 fF to each other (extracted netlist of the ladder's configuration), so
   a step on one window moved the other.
:Cause: The two Metal2 outputs run the whole width of the mux band, some 130 um, and
   lay closer together than now.
:Fix: The outputs are 0.2 um wide on two tracks 1.8 um apart above the mux's PMOS row.
   The extraction now gives 8.1 fF between them, and 27.6 / 33.2 fF on each in all.

A code step that the transient strode over
------------------------------------------

:Case: trim_settle at ss_cold stopped at 19.86 us with "timestep too small" on Q1, in
   the CI run on revision c2cc750, with the drawn ladder; it had run on the schematic
   ladder. With selft=0 put back on Q1 in a scratch netlist it stopped at the same time.
:Cause: The select lines step from code 8 to 24 at 20 us through behavioural sources,
   which set no breakpoint, so a step of up to 0.2 us met the 1 ns edge inside it; with
   the select lines now coupled into the drawn ladder, the step could not be cut short
   enough.
:Fix: The generated step sources carry a source of straight segments with a corner at
   each end of the edge, so the transient lands on both. trim_settle at ss_cold then
   gives 34.8 us (signoff sim, 40 us limit).

No power-down point at ff_hot with the extracted Q1
---------------------------------------------------

:Case: The idd bench at ff_hot gave no value: its transient's operating point, with the
   supply up and en low, ended in NaN on Q1, and gmin and source stepping failed (CI run
   on revision c2cc750, where only the stretch row idd_off_corners runs at ff_hot).
:Cause: The extracted Q1 runs with the kit's self-heating network (its switch dropped by
   the extraction), which stalls at zero current, as it is in power-down. With selft=0
   put back in a scratch netlist the same deck converged.
:Fix: The idd bench ramps the supply from 0 V in 2 us before en rises at 10 us, so that
   the run starts from the trivial point. At ff_hot it gives 1.006 uA on and 6.72 nA in
   power-down (signoff sim), against 1.007 uA and 6.95 nA with selft=0 in the scratch
   netlist.

The model's resistor strings gone with the drawn blocks
-------------------------------------------------------

:Case: The model bench failed at every corner in the CI run on revision c2cc750: ngspice
   found no subcircuit r2_string for its resistor deck.
:Cause: The deck took R2 and R3 as the subcircuits that the schematics of ntc_gen and
   trim_ladder brought with them, and the extracted netlists are flat.
:Fix: The resistor and loop decks include the strings file, whose strings of the one
   unit R2 and R3 are drawn from. The model then agrees with the transistors within
   0.048 / 0.051 % at tt (signoff sim).

Two drawings at once taking each other's kit files
--------------------------------------------------

:Case: The CI run on revision e338f27 failed in the faults stage of arete_ref: the build
   of trim_points_swapped stopped in the kit's PCell library with no file
   /tmp/bondpad_code_pre.py, and that fault was reported unbuilt.
:Cause: The kit's PCell library writes each preprocessed module to a fixed name in the
   temporary folder and deletes it once loaded; signoff builds the fault copies in
   parallel, so one drawing deleted the file that another was loading.
:Fix: Every klayout call in the Makefile runs with a temporary folder of its own under
   build/. Checked by make layout alone; the race itself is checked only by the CI run.

Hot bend at ff from the pair's drain voltage
--------------------------------------------

:Case: The 0.6 V tap rose 2.4 mV from 50 to 70 C at ff, 1.32 V with wcs passives, and
   box drift was 74.6 / 74.2 ppm/C at ff_hot and 79.9 / 79.4 ppm/C at
   ff_hot_passives_wcs, 0.6 / 0.7 V tap (vref bench, extracted, revision 41b59d6).
:Cause: Leakage stays under 0.3 % of either branch. In a leakage operating point at 50,
   60 and 70 C at ff_hot_passives_wcs, the largest paths at 70 C are MPSW's gate
   tunnelling (0.27 nA out of MN2's branch), the off ng and ncas clamps (0.10 and
   0.13 nA out of MN1's branch) and each off PMOS clamp (0.10 nA), against 97 nA of
   I_PTAT and 80 nA of I_NTC. The mux's off switches and junctions carry under 10 pA and
   the rhigh bodies none. In copies of the extracted deck, removing the ng and ncas
   clamps raised the 50-70 C rise to 2.62 mV and four of each lowered it to 1.89 mV,
   while removing the start-up or doubling MPSW's or the mux's gate leakage moved it by
   0.05 mV at most. The rise comes from the pair. MN1's VDS, which is its VGS, falls
   from 73 to 61 mV (2.6 to 2.1 U_T) over 50-70 C, and MN2's drain sat 6 to 7 mV higher,
   so the ratio of their drain factors grew with temperature and V(R1)/U_T rose 1.2 %.
   With MN2's drain lowered 7 mV by an ideal source the rise was 0.76 mV.
:Fix: MNX is 12 % wider than a cascode unit (4.75u), which meets the pair's drains
   within 0.3 mV at ff and 70 C with wcs passives (7 mV apart at ss_cold, where both
   are saturated). MNX and MNC2 take the pair's length (5.8u), against the
   drain-induced lowering of MNC2 at 0.84 V of VDS, which lifts d2 with vdd. In a
   copy of the extracted deck at ff_hot_passives_wcs the length alone lowered the
   50-70 C rise to 1.90 mV and the line error from 0.71 to 0.67 %. Both shift
   V(R1) down slightly at every corner, so R2 is 186 units and R3's taps sit one unit
   higher (102 and 119). Box drift is then 31.4 / 31.6 ppm/C at tt, 63.2 / 63.3 at
   ss_cold, 56.3 / 55.9 at ff_hot, 24.7 / 24.3 at ff_hot_passives_wcs and 17.7 / 17.6
   at ss_cold_passives_bcs, against 35.3 / 35.4, 81.6 / 81.7, 74.6 / 74.2, 79.9 / 79.4
   and 11.3 / 11.3 before (vref bench, extracted). Line regulation is 0.22, 0.19, 0.53,
   0.73 and 0.20 % (0.23, 0.20, 0.53, 0.71 and 0.21 % before). The longer cascode row
   makes ptat_gen 143.75 um wide (117.65 um before). The benches' nodeset of ncas moved
   from 0.35 to 0.30 V, its live value at tt, because from 0.35 the first point of the
   vref sweep at ff_hot_passives_wcs, sel 1, failed gmin stepping and a transient
   operating point settled at 0.678 V in place of 0.696 V.

Model's box drift at ff_hot
---------------------------

:Case: The model read 95.0 ppm/C of box drift at ff_hot against the transistors'
   74.6 ppm/C (model bench, extracted, revision 41b59d6), while it agreed within
   3.3 ppm/C at tt and ss_cold.
:Cause: Two error terms were missing from the block decks. The enabled pwrdn and
   startup, absent from them, leak out of MN1's branch and into gn, which moves V(R1)
   by +18 uV at 0 C and -55 uV at 70 C and the OTA offset by -0.85 to -1.13 mV. Each
   output copy fed an R3 of its own, so its top sat at 0.33 to 0.40 V instead of
   0.72 V, and k_P missed the fall of MP5's copy at the shared top (0.9989 to 0.9980
   over 0-70 C against a flat 0.9986). Added one at a time to the model at ff_hot on
   the same netlist, they gave 87.7, 83.6 and 76.7 ppm/C (hand runs of the changed
   block decks).
:Fix: A block deck named live runs the loop with pwrdn enabled and startup live, as
   the whole connects them, and holds each copy at the top voltage of both copies into
   R3 through an ammeter. The model takes dV_R1 and dV_os from it and prints their
   shares as term_clamp_ptat and term_clamp_ntc. With the circuit of the entry above,
   the model reads 30.2, 61.8 and 56.9 ppm/C against the transistors' 31.5, 63.2 and
   56.3 ppm/C at tt, ss_cold and ff_hot, and 27.9, 62.5 and 70.6 ppm/C without the
   clamps' leakage (model bench, extracted).

Operating points that took a thousand iterations
------------------------------------------------

:Case: CI took 47.2 to 51.2 min on 8 cores (revisions 730e842 and de3f003), against the
   30 min wanted once every leaf is extracted. The runs' summed time was 19,400 s: the
   vref bench 9,400 s in 513 runs, the trim bench 5,000 s in 153 runs, wake 1,900 s,
   trim_steps 1,070 s and the model bench 770 s. One vref run at tt took 18 s, of which
   its four operating points took 3.4 s each.
:Cause: On the extracted blocks the first newton try of an operating point never
   converged, and ngspice's dynamic gmin stepping then took about 1000 iterations in
   steps of 10. Nodesets did not shorten it: every node's operating-point value as a
   nodeset took 1210 iterations and 66 s, because gmin stepping starts from zero and the
   first try still ended in a NaN from the kit's self-heating models.
:Fix: Every operating point goes straight to gmin stepping (noopiter) in steps of 3,
   which took 390 iterations at tt (1.25 s), 590 to 960 at ss_cold and 790 at ff_hot,
   with VREF the same to 0.4 uV. The trim bench's found deck sets tap, code and supply
   by alter (4 to 5 s less a run), the model's block decks lost the operating point
   before each sweep, and every sign-off configuration runs at once so that the faults'
   and the small blocks' idle cores go to the large runs. A vref run at tt then takes
   16.0 s against 19.2 s when run alone. Tried and dropped, each on a measured case:
   KLU (0.6 of Sparse's time an iteration, but no operating point for two of 30 tt
   samples of the trim bench), nested dc sweeps of supply and temperature (each
   outer step solved afresh, 16 cold operating points in place of 4), one dc sweep of
   the trim code in place of 32 operating points (lost the operating point at code 13
   at ff_hot in whole steps, and settled code 24 in a false state at ss_cold in
   quarter steps), fixed gmin steps (no operating point at all) and sweeps without
   resets (the same 100 figures at tt, 4 % less time). The CI run on af08a08 then took
   54.7 minutes, the locked configuration with its faults 48.3, so CI's time stays in the
   pending list.

A false state of the whole ladder
---------------------------------

:Case: With gmin stepping in steps of 3 and KLU, the first point of the trim bench's
   sweep at 1.08 V and 0 C settled at 0.4445 V for tt sample 3 (V(R1) live at 53.9 mV),
   where every other set-up gave 0.5994 V.
:Cause: The start of gmin stepping decides which of the circuit's solutions it reaches,
   and R3's top had no nodeset, so the ladder could settle low with both currents live.
:Fix: The benches' nodesets hold R3's top at 0.72 V, and the sample then starts at
   0.5994 V under every set-up tried. KLU was dropped for the reason above.

A singular matrix at R2's dummy units
-------------------------------------

:Case: In the CI run on af08a08, sample 14 of the crossed trim bench at ff, 70 C with
   wcs passives found no operating point for the 0.7 V tap's sweep at 0 C and 1.08 V:
   gmin stepping, true gmin stepping and source stepping failed in turn, and the run
   held CI until its bench timed out. The same point failed alone in a fresh ngspice,
   and with every other solver set-up tried (gmin steps of 2, 3, 5 and 10, with and
   without the first newton try).
:Cause: Each solve reported a singular matrix at internal nodes of R2's string
   (xdut.xcore.xntc.net_141_66_44_7), where the extracted dummy units leave nodes that
   only the kit's resistor model ties to the rest. The vref bench has carried a
   1e14 ohm shunt on every node since the false state of sample 11, and the trim decks
   had none.
:Fix: The trim decks carry the same shunt, and the point then converges in one gmin
   stepping (0.6982 V at 0 C).

A planted fault that stopped the circuit
----------------------------------------

:Case: The planted fault r2_units_166 (R2 typed as 166 units in place of 186) was not
   caught in the CI run on af08a08: every run of function_corners gave no value,
   because VREF settled at 0.289 V at tt and 0.26 V at ss_cold, a dead reference to the
   post, where the same slip of 20 units had moved VREF by +6.3 to +6.8 % before.
:Cause: With R2 11 % short, the NTC branch stays off and VREF carries I_PTAT alone,
   with V(R1) live; the transient ends where the operating point lies. A reference that
   dead gives the function rows no figure, and no value is no catch.
:Fix: The fault plants R2 at 216 units, thirty too many, and VREF then settles 5.3 to
   8.3 % low at every corner (wake bench, both taps, in a copy of 2235b52), a miss of the
   function row everywhere.

Trimmed accuracy at ff with wcs passives after the hot bend
-----------------------------------------------------------

:Case: The crossed trim rows at ff, 70 C, 1.32 V with wcs passives reached -1.11 % and
   -1.14 % at mean - 3 sigma (CI run on af08a08, 29 samples), against -0.78 % and
   -0.72 % before the hot bend was mended.
:Cause: The search runs at 27 C and 1.32 V there, and VREF falls 0.73 % from 1.32 to
   1.08 V. The bend that lifted VREF toward 70 C used to put the least VREF nearer the
   search; with drift at 24.6 ppm/C the whole line error shows.
:Fix: Not mended. Both rows are pending until the line error at ff comes down (pending
   rows of line regulation and their attempts).

Line error at ff and 70 C from MN2's branch
-------------------------------------------

:Case: Line regulation was 0.53 % at ff_hot and 0.73 % at ff, 70 C with wcs passives,
   and PSRR at 1 kHz 37.5 and 34.3 dB there (CI run on 16e6716), against the project's
   0.3 % and 40 dB. tt and ss_cold held 0.19 to 0.22 %.
:Cause: Two currents in the branch of MN2 follow the supply. First, MNC2's drain (dc2)
   sits a switch drop below pg and so moves with vdd; from 1.08 to 1.32 V at ff, 70 C
   with wcs passives, d2 rose 3.5 mV, and with MN2 at only 2 U_T of VDS the pair's
   current ratio moved, V(R1) by 0.88 % (operating points of the schematics on 88f474b).
   Second, the power-down switch MPSW (4u/0.5u, gate on 0 V) loses channel current to
   its gate by tunnelling, 0.11 nA at 1.08 V and 0.30 nA at 1.32 V, so the current that
   MP1 mirrors grew 0.2 % more than I(R1); a 0 V source in its place took the line error
   at that corner from 0.36 to 0.18 % (schematics, a trial with the second cascode below
   and the OTA pair at 8u/8u).
:Fix: A second NMOS cascode (MND2, six units over MNC2) biased by a diode MNX2 stacked on
   MNX holds MNC2's drain, and MPSW is 0.5u/0.5u, an eighth of the gate area. MNX is
   3.8u and MNX2 3u, to meet the pair's drains at ff and 70 C and keep MPC2 saturated at
   ss_cold with bcs passives. Line regulation is 0.17 and 0.19 % at ff_hot and at ff with
   wcs passives, PSRR 45.1 and 42.2 dB there (vref and psrr benches, every block
   extracted, 9c76bf4 as committed). What remains at ff is mostly the OTA's offset,
   which moves by about 1 mV from 1.08 to 1.32 V because its pair's drains sit 137 mV
   apart (V(R2) 0.19 to 0.23 % against V(R1) 0.09 %); at 1.08 V and ss_cold there is no
   room to cascode the pair.

A wake that waited on the second cascode
----------------------------------------

:Case: With the second NMOS cascode in place, the wake at ss_cold took 92 to 130 us
   from en (schematics, both supplies and temperatures), against 23 to 38 us before.
:Cause: The start-up injected into ncas, below the new diode MNX2, so MND2's gate
   (ncas2) rose only as MP2 turned on, and MP2 waits on MN2's branch, which MND2 held
   off.
:Fix: ptat_gen brings out ncas2 and the start-up injects there, into the top of the
   diode stack, so both cascodes open together. The wake at ss_cold is 21 to 41 us on
   the schematics and 22 to 55 us with every block extracted.

Cascode headroom taken by the stacked diode
-------------------------------------------

:Case: With MNX2 at 1.5u, MPC2 sat 25 mV above its saturation voltage at ss_cold with
   bcs passives (make op-points on the schematics, in a copy of 88f474b), where it had
   364 mV with one NMOS cascode.
:Cause: MNX2's gate-source voltage at ss, 0 C and bcs currents came out near 0.34 V.
:Fix: MNX2 is 3u wide, which leaves MPC2 59 mV above its saturation voltage there. MNX
   went from 3.9u to 3.8u with it, to keep the pair's drains together at ff and 70 C.

A leaf placed on its host's riser clearance
-------------------------------------------

:Case: After pwrdn lost 3 um of height, the macro script stopped with "the riser of vdd
   at x = 190.77 comes within 1.0 um of pwrdn".
:Cause: The script places each small leaf exactly one clearance left of its host's first
   riser, and floating-point rounding put pwrdn's edge a hair inside it.
:Fix: The small leaves are placed 10 nm further left.

Transistor tables from a file the trim decks no longer write
------------------------------------------------------------

:Case: ``make trim-tables`` on 9c76bf4 stopped with "steps.dat: file not found".
:Cause: Since the trim decks became plain decks, the trim_steps bench writes each code's
   VREF as a scalar in steps.txt, and the tables' script still read the old sweep table.
:Fix: The script reads steps.txt, as the bench's post does.

Latch-up distance in the second cascode row
-------------------------------------------

:Case: The first CI run on eb3e2ac stopped at ``make rules``: LU.b found N+ of ptat_gen's
   MND2 row 23.85 um from the nearest substrate tie, against 20 um, in the leaf and in
   the macro.
:Cause: The new row had ties only at its two ends, 58 um apart, and the row above it is
   the PMOS mirrors' well, so the middle units had no tie within reach.
:Fix: Two ptap ties stand beside MNX2 in the middle of the row.

Cold points of the vref bench
-----------------------------

:Case: The vref bench took 14.6 to 16.4 s of CPU a run (single runs on eb3e2ac), and its
   513 runs over the locked and crossed corners were about 60 % of CI's time.
:Cause: Each of its four sweeps starts from a cold point. ngspice tries Newton once at a
   sweep's first point whatever noopiter says, and from the old nodesets that try never
   converged, so every cold point went through gmin stepping (about 735 iterations).
   The corners at 1.08 V or 1.32 V also swept their own supply end twice.
:Fix: The vref bench takes its nodesets from a live state at 0 C (benches/live_state_0c.sp,
   31 nodes written in vdd), and sets the supply by alterparam so that they follow it.
   The three temperature sweeps start at 0 C, where the try now converges in 38 to 60
   iterations (297 of 300 cold points over 30 samples at five corners; the other three
   fall back to gmin stepping). Above about 20 C the try still fails on the extracted
   blocks, so the supply sweep at 27 or 70 C keeps gmin stepping. A corner at a supply
   end writes its own sweep for that end, and reltol is 1e-6 in this deck, because from
   the nodesets Newton stopped up to 12 uV short at 1e-4. A run takes 4.7 to 8.9 s (39
   to 70 % less), and 10 samples at four corners and in the crossed configuration gave
   every figure within 4 uV and 0.02 ppm/C of the old deck. The wake bench kept its
   deck: a longer time step moved its settling times by up to 1 us, and any change of
   its starting point by up to 0.2 us. In the CI run on 918e7b1 the vref bench's summed
   run time was 5,580 s in the locked configuration and 3,762 s in the crossed one,
   against 12,545 and 9,976 s on 16e6716, and CI took 31.9 minutes against 48.4.

A planted fault whose patch no longer applied
---------------------------------------------

:Case: The CI run on df79092 failed the locked configuration's faults check: the patch
   of no_en_gating was refused (one hunk failed in layout/startup.py), so the fault was
   never planted.
:Cause: The start-up's port was renamed from ncas to ncas2 after the fault patches had
   been checked against the tree, and the patch's lines still named ncas.
:Fix: The patch names ncas2. Planted in a copy of df79092, it gives 1348 nA in power-down
   at tt (idd bench), against the 10 nA budget.

PSRR of the drawn macro
-----------------------

:Case: The psrr bench on the macro extracted whole gives 37.22 dB at ss_cold on the
   0.7 V tap and 38.51 dB on the 0.6 V tap, and 39.92 dB at ff, 70 C with wcs passives on
   the 0.7 V tap, under the own 40 dB, where the blocks joined without the macro's wiring
   meet it (datasheet, PSRR of the drawn macro, revision 99c92fb, outside CI).
:Cause: The macro's wiring adds 46.6 fF to gn, 6.2 fF of it to vss and 39.3 fF to other
   nets, while Cc ties gn to vdd. With every wiring capacitor on gn deleted from the
   macro's netlist, PSRR at 1 kHz rises above the figures of the blocks joined.
:Fix: Not mended. It is listed in the pending list (macro_psrr), and no configuration of
   CI runs the psrr bench on the macro.
