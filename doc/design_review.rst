Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. The table
below holds each finding, how the design answers it and the test or run that covers it.
Status is that of the last whole run of ``signoff run signoff/arete_ref.toml`` (the
figures in the README) unless another run is named. Runs from revision 53e3d8e on
simulate the PTAT core as extracted from its layout, and runs from revision 47a39b5 on
every block, earlier ones the other blocks' schematics.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - DR-1
     - high
     - ss_cold, en rising or the ramp: a start-up that senses ng only releases once the
       PTAT loop runs, V_BE stays near 0.34 V, gn escapes late and VREF is 0.23 V at
       200 us.
     - The start-up senses the PTAT loop (pg) and the NTC branch, injects into ng and ties
       gn to pg until both are live. The NTC sense was moved from vbe to V(R2) after R-1
       below.
     - wake_enable, wake_supply, function_typical and function_corners at ss_cold, and
       wake_mismatch: met. With the NTC sense removed (MNE's gate at vdd, in a copy of the
       project, cells of revision 3be00c1 with the extracted core) the wake, ramp and
       restart benches at ss_cold give 25.1 us, 33.6 us and 83.9 us on the 0.6 V tap,
       and the restart at tt 114.3 us. The wake settles because the gn
       precharge alone starts the NTC branch, and the restart stays inside its limit. No
       row catches that fault, so it is listed as pending and not entered.
   * - DR-2
     - high
     - A settling measure against its own last sample lets a reference stuck at 0.23 V
       settle at once.
     - Settling is measured against the live DC operating point of the same run, only
       when that point is within 5 % of the tap, the end of the transient is within
       0.1 % of it, the last 50 us move less than 0.1 % and the record runs 400 us past
       the event. The ramp bench prints vref_error_pct too.
     - pytest cases wake_stuck_low, wake_moving, wake_slow_tail, wake_short,
       wake_dead_vr1 and wake_no_wake give no value: pass.
   * - DR-3
     - medium
     - Power-down leaves pcas at vdd as a third zero state, injection into pg never reaches
       ng, and a precharge driven by the level of en has no edge on the ramp.
     - Injection goes into ncas2, the top of the diode stack MNX2 on MNX, which carries it
       into MN1 and opens both of MN2's cascodes (into ncas until the second cascode came
       in 9c76bf4, see "A wake that waited on the second cascode" in the design failures
       notes). MNB1 feeds pcas from ng, so the injected current also opens the PMOS
       cascodes. gn is tied to pg by the start-up flag, never by en.
     - wake_supply at every corner: met. The idd bench prints the start-up's live current
       (row istart_live at tt): met.
   * - DR-4
     - medium
     - No start-up is simulated under mismatch.
     - Own row wake_mismatch, 30 samples at each corner on the 0.6 V tap.
     - wake_mismatch: status in the README.
   * - DR-5
     - medium
     - The 10 nA power-down budget had no row, so a start-up with a broken en gate would
       pass.
     - The idd bench prints idd_off_na. Row idd_off holds 10 nA at tt, and the stretch row
       idd_off_corners prints it at every corner.
     - idd_off at tt: met. idd_off_corners (stretch) prints every corner, also under
       10 nA since the changes of CR-1 and the leakage notes in the design failures. The
       planted fault no_en_gating (MPJ2's gate at vss) gives 1351 nA at tt (idd bench on
       a patched copy) and fails idd_off (faults check of the CI run).
   * - DR-6
     - medium
     - R2 sized for 140 nA from the ideal law gives about 154 ppm/C at tt.
     - R2/R1 set from the whole circuit's box drift at tt: 182 and 21 units (8.67),
       see the design failures notes.
     - drift at every corner: met. The model bench prints its optimum R2/R1 (least box
       drift with R1 and R3 kept) beside the netlist's 8.67: 8.80 at tt, 9.13 at
       ss_cold and 8.12 at ff_hot (CI run on revision f348bc2), so the netlist's ratio
       lies between the corners' optima.
   * - DR-7
     - high
     - A simple MP6 at 0.7 V copies MP3 at V_BE, so the NTC copy drifts by 0.114 V / V_A.
     - MP3 and MP6 are both cascoded from pcas. MP4 stays simple.
     - drift at every corner: met.
   * - DR-8
     - medium
     - With PMOS cascodes only, MN2's drain moves with vdd, giving about 34 dB PSRR and
       0.8 % line.
     - MN2 is cascoded by MNC2, six units of the diode MNX that sits on MN1, so both
       pair drains follow one law (A-4). Since 9c76bf4 a second cascode MND2 on a diode
       MNX2 stacked on MNX holds MNC2's drain, because with MNC2 alone the line error
       reached 0.73 % at ff, 70 C with wcs passives.
     - psrr at every corner and both taps: met. line_regulation (stretch): met.
   * - DR-9
     - high
     - The npn13G2 area term and a narrow rhigh unit push the 3 sigma sum to 4.89 % of 5 %.
     - Q1 is four instances. R1, R2 and R3 use one rhigh unit of 1 um x 20 um.
     - vref_low and vref_high at 100 samples: met. The model's budget, from the kit's
       rhigh mismatch for the 1u x 20u unit (1.14 % a unit) and the unit counts, gives
       VREF a sigma of 0.16 to 0.18 % from the resistors, against about 0.82 % in the
       100-sample rows at tt (CI run on revision f348bc2).
   * - DR-10
     - high
     - The R2 node's pole at 0.1-0.4 MHz needs several pF on gn, and slewing it from vdd
       takes much of the wake time.
     - Cc is 2.4 pF with the OTA tail at an eighth of a pair unit, sized on the loop
       bench. gn is precharged from pg by the start-up, so it barely slews.
     - phase_margin at every corner and at both crossed corners: met, status in the
       README.
   * - DR-11
     - medium
     - A wake transient in every mismatch sample breaks the CI time on 2 cores.
     - The vref bench stays DC with nodesets and a liveness check. Start-up under mismatch
       is the 30-sample wake_mismatch row.
     - CI wall time is recorded in the README.
   * - DR-12
     - medium
     - Drift and both wake rows name the extracted PTAT core, but no configuration of kind
       analog simulates the extracted ptat_gen inside the whole reference, so a layout
       that moves wake at ss_cold past 200 us would still pass on the schematic.
     - ptat_gen is drawn by its layout script and signoff/ptat_gen.toml (kind analog)
       holds it to DRC, LVS and a row of the extracted core alone. The cell's layout key
       sits in the bench file that every configuration includes, so each row of the
       locked and the crossed configuration simulates the extracted core inside the
       whole reference, at every corner and both taps.
     - Whole CI run on revision 53e3d8e: DRC zero errors, LVS matched, core_vr1 met
       (53.3 to 69.5 mV), and every row of both configurations met on the extracted
       core (drift at most 82.4 ppm/C, wake_enable at most 30.4 us, wake_supply at most
       35.9 us, both at ss_cold or its crossing). The planted layout fault
       mn1_source_on_ns is caught by LVS.
   * - DR-13
     - medium
     - A slow tail (2.5 % with a 1 ms time constant) moves less than 0.1 % over the last
       50 us, so a settling measure against the end value passes a wake that is 2 % off
       at 200 us.
     - Already handled. Settling is measured against the live DC point of the same run,
       and no value is given when the end of the transient differs from it by more than
       0.1 %.
     - pytest case wake_slow_tail gives no value: pass.

Findings on the whole circuit as first landed
---------------------------------------------

The landed circuit was reviewed again at corners that cross transistors and passives.
Its crossings are recorded in the crossings document, and the two passives-against-
transistors corners are rows of CI in ``signoff/arete_ref_crossed.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - CR-1
     - high
     - Drift 172 and 256 ppm/C at ss, 0 C, 1.08 V with passives bcs and at ff, 70 C,
       1.32 V with passives wcs. MN1 ran in moderate inversion and V(R1) stood 14.5 to
       23 % above U_T ln 8.
     - Pair units of 8.5u/5.8u, a cascode pair (MNX on MN1, eight units as MNC2) that
       holds both pair drains at one voltage, the vref clamp removed, R2 reset to 182
       units and R3 to 118 with the tap at 101. See the design failures notes "PTAT pair
       in moderate inversion" and "Power-down clamp on vref", with the four attempts.
     - drift of signoff/arete_ref_crossed.toml at both crossed corners, both taps: status
       in the README; make crossings: at most 82 ppm/C over 12 corners.
   * - CR-2
     - high
     - VREF at mean + 3 sigma 0.6322 V at ss, 0 C, 1.08 V with passives bcs.
     - The same as CR-1. The resistor corner alone now moves the least VREF at tt by
       -1.0 % and +1.4 %, against -1.9 % and +1.7 % before (make crossings).
     - vref_low and vref_high of signoff/arete_ref_crossed.toml, 100 samples at both
       crossed corners: status in the README.
   * - CR-3
     - medium
     - With the system python3 first on PATH, .ci/run stopped at pip's
       externally-managed-environment refusal, and make typical needed packages that
       nothing installed.
     - The Makefile builds build/venv from requirements.txt (numpy, scipy, pytest,
       matplotlib) before any test, bench or plot, and every post runs from it. .ci/run
       installs python3-venv where the venv module is missing and calls make test.
     - .ci/run in a clean clone with an empty HOME and /usr/bin first on PATH: status in
       the README.
   * - CR-4
     - medium
     - Devices of 16 to 60 um length lay outside the models' 10 um range.
     - Every such device is a series stack of repeated instances of 10 um or less: the
       16 um mirrors as two 8 um devices, MPB1 and MPE as six 10 um devices, MPU as two
       8 um devices. MNB3 and MPB2 are gone with the old ncas replica.
     - Every row again: status in the README. LVS of each drawn leaf, and of the macro,
       matches the stacks (the leaves' and the macro's configurations in the CI run).
   * - CR-5
     - low
     - The planted fault without the NTC sense is caught by no row.
     - Kept as a listed miss. A second circuit fault, Cc returned to vss instead of vdd
       (cc_to_vss), gives 21, 15 and 28 dB of PSRR at tt, ss_cold and ff_hot (psrr bench
       on a patched copy of the schematic), under the 30 dB of the psrr row at every
       corner. Since ntc_gen is simulated as drawn, the fault patches its layout script
       (Cc's top plate on vss).
     - faults check of the CI run: status in the README. fault_no_ntc_sense stays in the
       pending list.

Review of the architecture changes
----------------------------------

Changes against the plan were reviewed by a further reviewer who had no part in them,
working from the specification, the plan and the circuit, by hand calculation and short
ngspice runs at one corner at a time. A-1 to A-3 were reviewed as first landed, and A-4
to A-8 by another reviewer of the same kind when the crossings were closed (findings
R-5 and R-6).

.. list-table::
   :header-rows: 1
   :widths: 6 36 58

   * - Id
     - Change
     - Reason
   * - A-1
     - ptat_gen: MN1 is a plain diode. Only MN2 is cascoded (MNC2), with ncas from a
       replica that puts MN2's drain near ng plus V(R1).
     - A cascode on a diode-connected device in weak inversion has no headroom.
   * - A-2
     - ntc_gen: the OTA output is a port of its own (go, with Cc). The mirror gates MP3
       and MP4 stay on gn, and the top level ties go to gn. The OTA tail is fed from ng,
       which is an added port. V(R2) is brought out as port vr2 for the start-up.
     - The loop bench breaks the loop between go and gn. The start-up senses V(R2) (R-1).
   * - A-3
     - startup: the flag carries a 150 fF MIM capacitor to vss. The NTC sense is gated
       by V(R2).
     - Holds the flag low on the supply ramp (design failures note) and fixes R-1.
   * - A-4
     - ptat_gen: pair units of 8.5u/5.8u. MN1 carries a diode-connected unit MNX (gate
       and drain on ncas), and MN2's cascode MNC2 is six such units on ncas, fed by MP2
       through its cascode. The ncas replica (MPB2, MNB2, MNB3) is gone. A-1's plain
       diode stays.
     - Brings MN1 near weak inversion while both pair drains follow one law (CR-1 and
       the design failures notes).
   * - A-5
     - startup: the injection goes into ncas, through the port of that name.
     - ncas reaches MN1 through MNX and opens MN2's cascodes, which injection into ng no
       longer does.
   * - A-6
     - pwrdn: the clamp of vref to vss is removed.
     - Its leakage bent VREF at ff and 70 C. R3 discharges vref in power-down.
   * - A-7
     - pwrdn: MPSW joins MNC2's drains (port dc2) to pg and MNSW returns MNB1 (port sb1)
       to vss, both only while enabled. ptat_gen gained the ports dc2 and sb1.
     - Power-down leakage of the wider pair and of MNB1 (design failures note).
   * - A-8
     - Every MOS over 10 um long is a series stack; inverters and the NMOS that must stay
       off are minimum length.
     - The models' valid range (CR-4); the kit's minimum-length NMOS leaks least.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - R-1
     - medium
     - ss_cold, en tied high: after a short supply drop the flag capacitor keeps
       0.16-0.25 V, the flag releases early on the next ramp, the vbe sense passes at 1/25
       of the NTC current, and VREF settles 107-185 us after the crossing.
     - The NTC sense (MNE) is gated by V(R2), which is linear in I_NTC.
     - Own row wake_restart at every corner: 168 us at ss_cold before the fix and 31 us
       after (restart bench, ss_cold).
   * - R-2
     - low
     - The start-up draws 22 nA when live at ff_hot against a budget of 5 nA, mostly
       off-state leakage of short devices on the flag.
     - MND and MNC were lengthened to 4 um and the keeper MNK removed, which left 12.2 nA
       at ff_hot. Minimum-length MND, MNC and MNE, which have the kit's highest
       threshold, and MPE as six 0.15u/10u devices then brought it to 3.6 nA (idd bench,
       ff_hot).
     - istart_live at tt: met. The ff_hot figure is under the budget too (README).
   * - R-3
     - low
     - The OTA tail is an eighth of a pair unit, about 10 nA at ss_cold, while its comment
       and the plan give 100 nA.
     - The comment now states the eighth. The current budget of ntc_gen is restated
       in the README.
     - Comment and README: done.
   * - R-4
     - low
     - The kit's MOS models are stated for L up to 10 um. MNB3 (20 um), MPB1 and MPB2
       (60 um), MPE (40 um) and the 16 um mirror devices are longer, so their bias is an
       extrapolation.
     - Each long device is a series stack of devices of 10 um or less with a common gate
       (CR-4).
     - Every row again: status in the README.
   * - R-5
     - medium
     - ff, 70 C: the off clamps on ng and ncas (0.5u/0.5u) leaked 3.7 nA out of MN1's
       branch, which hid a rising slope. Without them drift was 144 ppm/C at ff_hot and
       185 ppm/C at ff, 70 C, 1.32 V with passives wcs, over the 150 ppm/C limit.
     - Both clamps are minimum length, and the slope itself is removed (R-6). Drift is
       80 and 88 ppm/C at those corners with the clamps removed, and 75 and 80 ppm/C
       with them (vref bench).
     - drift at ff_hot and at the crossed corner ff_hot_passives_wcs in CI: status in
       the README.
   * - R-6
     - medium
     - MNX and eight MNC2 units put MN2's drain 79.4 mV above MN1's at ff, 70 C, against
       V(R1) of 69.1 mV, so MN2 saw 10 mV more drain voltage while MN1 sat at 2.6 U_T.
       With an ideal 10.4 mV shift on MNC2's gate the drift at ff_hot fell from 144 to
       84 ppm/C.
     - MNC2 is six units: the drains are now -4 to +7 mV apart at every corner of the
       drift runs (vref netlist, dc temperature sweep).
     - drift rows at every corner and both crossed corners: status in the README.

The same review found no failing row in headroom at ss, 0 C, 1.08 V with passives bcs
(MNC2 0.35 V, MPC2 0.46 V, the switches 1.6 mV and 35 uV), in wake, ramp and brown-out
restarts at ss_cold and the crossed corners, in the loop's phase margin (67.5 degrees at
the least), or in power-down current. It noted two figures that fail no row: at ff,
70 C, 1.08 V with passives bcs, MPC1, MPC5 and MPC6 sit at 88 to 98 mV of VSD against a
saturation voltage of 125 mV, with 37 dB of PSRR there; and the OTA has a systematic
offset of about 5 mV, which the setting of R2 absorbs. Its mismatch estimate by hand
was 2.2 % of VREF at 3 sigma; the 100-sample rows measure it.

Review of the specification as built, and of the trim plan
----------------------------------------------------------

The circuit as built was run again from a clean clone by a reviewer who had no part in
it, with further start-up, recovery and crossing cases of its own, and every case held
its limit. The same review answered the open question on MP4's simple mirror (S-1). The
plan of the trim of the R3 taps was then given, with the specification and the circuit,
to one further reviewer, who worked by reading and hand calculation (TR-1 to TR-4). The
trim as built follows that plan: one ladder of 358 rhigh units with a window of 32
quarter-unit trim points at each tap, a one-hot mux of transmission gates in its own leaf
(``trim_ladder``), the reset code 16 at today's taps, and the search of ``trim_ctrl``.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - S-1
     - low
     - The specification gives MP4's simple mirror the reason that a cascode above V_BE
       does not fit at 1.08 V and 0 C, but MP3, whose drain also sits near V_BE, runs
       cascoded there with 0.15 V on its mirror stack and 0.31 V on its cascode.
     - The specification's text stands and is read as a headroom reason. A cascode on
       MP4 would leave its mirror stack about 0.15 V, barely above the stack's
       saturation voltage, and MP4 needs none, because the OTA holds V_BE and MP4's copy
       error reaches VREF only as U_T ln k4. The datasheet states this with the figures.
     - Datasheet, section Changes from the 0.18 um original; the model's MP4 term
       (``term_v_be_mirror_pct``) in every CI run: under 0.12 %.
   * - TR-1
     - high
     - With the 0.7 V window above today's top, the reset code leaves the 0.7 V tap at
       118 of 121.75 units. A model that takes that tap's share of R3 as one reads 3.2
       to 4 % high at every corner.
     - The model takes both taps' shares of R3 from the ladder deck at the code in force
       (``tap_share``, one row a tap).
     - model_error at every corner and both crossed corners at the reset code; the model
       bench also prints its error at codes 0 and 31 (``err0_lowest_code_pct`` and the
       like): status in the README.
   * - TR-2
     - high
     - ss_cold, 0.6 V tap, settling count from 20 us: the second trial is still 0.13 %
       high when it is sampled and the search ends 1.4 steps low, because R3's own
       capacitance moves with every node above the tap.
     - A settling budget of 40 us to 0.05 % for a 16-code step at ss_cold on the 0.7 V
       tap, and the logic's count of 2000 cycles at 50 MHz from it.
     - trim_settle (own row, ss_cold, at most 40 us, printed at every corner);
       mixed_search (trim_ctrl in d_cosim ends on the dc search's code at tt); the
       trimmed accuracy rows: status in the README.
   * - TR-3
     - medium
     - Quarter steps made of four parallel units need 124 units a window, so R3 has
       about 358 units, with 1 pF more of its own capacitance and about 0.01 mm2 more
       area.
     - Budgets restated. R3 has 358 units. Its area is judged with the drawn macro. The
       drawn ladder with its mux covers 22,179 um2, the macro 87,799 um2, over the 0.06
       mm2 budget; no floorplan of the drawn leaves meets it (README, Layout).
     - trim_settle for the capacitance; macro_area of the macro's configuration, missed
       and listed in the pending list with its three floorplans.
   * - TR-4
     - medium
     - Steps of at most 0.25 % and a range of -4 % to +3.75 % cannot both hold with whole
       units. At 0.7 V the -3 sigma part at ss_cold needs about +3.1 %, less than one
       step inside the range.
     - Step stated per tap at nominal (0.2475 % and 0.212 %). The range must cover the
       untrimmed mean -/+ 3 sigma at 27 C at every corner with a step to spare at each
       end. The trim bench's codes at 30 samples, which lie between 7 and 23 at every
       corner, show that five bits centred on code 16 cover it.
     - trim_code_0v6 and trim_code_0v7 (every sample inside codes 1 to 30), the step
       rows and the trimmed accuracy rows at every corner and both crossed corners:
       status in the README.

The same review held by hand: headroom at 1.08 V, ss, 0 C with the raised top (the
output cascodes keep about 0.19 V), the off-switch leakage at ff_hot far under 0.1 nA,
the trimmed accuracy of the searched tap, reset and power-down with a code in force, and
a wake at the reset code slower by about 16 us at ss_cold. A change of sel after a trim
is not simulated by the project.

The trim as built departs from the plan in its partition: R3, the mux and the tap
switch left sum_out for the new leaf trim_ladder, and the cell gained the select pins
tap0 to tap31. It was therefore reviewed by one further reviewer who had no part in it,
working from the specification, the plan and the changed cells, with 56 short ngspice
runs and one run of the logic bench on revision cc8282a. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - R-7
     - high
     - The settling bench never made its 16-code step. The behavioural source of each
       select line pasted its brace expressions as text, so the old line (code 8) stayed
       high when line 24 rose, and two trim points of each window were shorted. VREF at
       ss_cold ended 7.96 % below code 24 at the 0.7 V tap, and the post still reported
       36.26 us because it judged only the band around the record's own end.
     - Each select level is a parameter of its own. The post requires the old line low
       and the new line high at the end, and the record's end within 0.05 % of the
       operating point at code 24, or it gives no value. Driven so, ss_cold settles in
       35.8 us at the 0.7 V tap.
     - trim_settle at ss_cold, and trim_settle_corners: status in the README.
   * - R-8
     - medium
     - No row held the logic's default settling count: the logic bench compiled every
       table with its own count. With SETTLE at 1000 (20 us) the logic bench, the reset
       test and the mixed-signal run at tt all passed, while 0.24 % of VREF, about one
       step, is still unsettled at 20 us at ss_cold.
     - Tables at the design's settings (5 bits, 2000 cycles), the transistor tables among
       them, run trim_ctrl at its own defaults. With SETTLE at 1000 in a copy, the logic
       bench then counts 363198 failures.
     - logic_failures in the trim logic's configuration: status in the README.
   * - R-9
     - medium
     - Power-down current at ff_hot rose from 6.1 to 16.06 nA (idd_off_corners, a stretch
       row, missed). The 32 select inverters stay on vdd in power-down, and the NMOS of 31
       of them holds the supply off at 0.29 nA each.
     - The inverters' NMOS return through one footer that en cuts (0.5u/0.13u). A stack
       of two in each inverter left 9.6 nA and was dropped. With the footer, 6.95 nA at
       ff_hot and 0.64 nA at tt (idd bench, outside CI).
     - idd_off and idd_off_corners: status in the README.
   * - R-10
     - low
     - The step row's floor of 0.15 % admits a ladder of five parallel units a point
       (0.198 % and 0.169 %), whose 0.7 V range (+2.54 %) misses the +2.77 % that the
       untrimmed mean - 3 sigma at ss_cold needs. No row judged the range, and the code
       rows held every sample but not the 3 sigma spread.
     - Step and range rows for each tap near the unit counts' nominal (0.2475 % and
       0.212 %; -3.96 / +3.71 % and -3.39 / +3.18 %), and code rows at mean -/+ 3 sigma.
     - trim_step_*, trim_range_* and trim_code_spread_* rows at every corner: status in
       the README.

After these mends the trim was run once more at the fast, hot, low-supply crossing with
passives wcs, which CI does not run (trim bench, 30 samples, revision 96026a4). A search
at 1.08 V there leaves the greatest VREF at +1.18 % and +1.23 % at mean + 3 sigma, over
the 1 % of the trimmed rows, because the line regulation is 0.72 % at that crossing. It
is not mended and stands in the pending list. Wake (37.3 / 39.9 us), drift (39 ppm/C)
and step settling (30.3 us) hold there.

Findings on the margins at the fast, hot corner
-----------------------------------------------

The plan's stage of margins and CI time was reviewed with the outputs that follow it.
Of that review's findings, OR-4 bears on this stage; OR-1 to OR-3 and OR-5 concern the
outputs for the ADC and the bias blocks, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - OR-4
     - medium
     - A headroom row on the cascodes alone can be met by raising pcas by 80 mV, which
       leaves MP1-MP6 at 0.08-0.09 V of VSD at ss_cold, 30-40 mV into triode.
     - No row judges one device alone. The operating-point table of the mirrors lists
       VDS against VDSsat for MP1-MP6 and their cascodes at the three locked corners,
       both crossed corners and every crossing, and the line and PSRR rows judge the
       whole reference at the locked and crossed corners. pcas's law is unchanged. A
       rework with single 64 um2 mirror devices, 8u/1u cascodes and a pcas law from a
       rhigh string met 30 mV for every device but MPC1 at the ff, 70 C corners, and
       was not landed: it left line and PSRR short at ff and cost 8 to 11 deg of phase
       margin and 17 ppm/C of drift there. Line and PSRR at ff were mended instead in MN2's
       branch, by a second NMOS cascode and a smaller power-down switch (9c76bf4). The
       bias outputs' compliance belongs to the outputs, not built yet.
     - ``make op-points`` on revision 7f55259 (schematics): MPC1 at the ff, 70 C corners,
       MPC5 and MPC6 at ff, 70 C, 1.08 V, MP1, MP2, MP3, MP5 and MP6 at ss_cold, and
       MN2's cascodes MNC2 and MND2 at one corner each under 30 mV, listed as pending
       (mirror_headroom). line_regulation_margin and psrr_margin in both
       configurations: met at every corner since the second NMOS cascode, at most
       0.19 % and at least 40.6 dB (CI run on 918e7b1).

Review of the second NMOS cascode
---------------------------------

The second NMOS cascode over MNC2 (9c76bf4), with the start-up's injection moved to the
new node ncas2, the smaller power-down switch MPSW and the 0.6 V tap at 102.25 units,
was reviewed by one fresh reviewer with the specification, the plan, this table and the
changed cells. Its runs were on the schematics of 888c7f8. It found no fault of high or
medium severity: from a zero state the operating point came live at six corners, ncas2
rests at about 1 mV in power-down, idd_off was unchanged, the wake under 30 mismatch
samples took 36 to 46 us at ss_cold, and putting MPSW back to 4u raised the line error
at ff, 70 C with wcs passives from 0.20 to 0.35 %.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - AR-1
     - low
     - The start-up's port and comment still named ncas, and its block bench held the
       port at 0.35 V, ncas's level, where ncas2 lives at 0.31 to 0.73 V. The printed
       injection read 21 to 55 % high at ss_cold; no row judges it.
     - The port is named ncas2 in the cell, its drawing and the macro's wiring, and the
       bench holds it at 0.7 V, ncas2's live level at ss_cold.
     - ``signoff run signoff/startup.toml`` on the cells of 856d2ce: SIGNOFF PASS (DRC, LVS,
       its rows and its planted fault).
   * - AR-2
     - low
     - The pending list still held the line, PSRR and trim rows that the change met.
     - Those rows left the pending list in b37ceb2.
     - The CI run at the end of the margins work (README).
   * - AR-3
     - low
     - The operating-point table left out the NMOS cascodes. One diode MNX2 sets MND2's
       gate for every corner, so MND2 sits 12 mV into triode at ss_cold with bcs
       passives (MPSW drops 12 mV there) and MNC2 only 6 to 10 mV above its saturation
       voltage at ff, 70 C with wcs passives. No figure fails: line is 0.13 % and PSRR
       49 dB at the first corner.
     - The table now judges MNC2 and MND2 under the 30 mV rule and prints MPSW's drop.
       Raising ncas2 helps MNC2 and costs MND2 and MPC2, so the two are listed with the
       mirrors as pending (mirror_headroom) rather than traded.
     - ``make op-points`` on 7f55259 (schematics): MNC2 +6 to +29 mV at the ff, 70 C
       corners with wcs passives or 1.08 V, MND2 -12 mV at ss_cold with bcs passives.

Findings on the drawn macro
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - MR-1
     - medium
     - The datasheet gave PSRR of the blocks joined, but the macro's gn wiring leaves
       37.22 dB (ss_cold, 0.7 V tap), and stale start-up times.
     - Both corrected; macro_psrr pending.
     - psrr bench on the extracted macro, 99c92fb, outside CI.
