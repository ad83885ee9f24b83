Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. The table
below holds each finding, how the design answers it and the test or run that covers it.
Status is that of the last whole run of ``signoff run signoff/arete_ref.toml`` (on the
schematic, the figures in the README) unless another run is named.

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
       project) the wake, ramp and restart benches at ss_cold give 30.5 us, 45.8 us and
       168 us. The wake settles because the gn precharge alone starts the NTC
       branch, and the restart stays inside its limit. No row catches that fault
       yet, so it is listed as pending and not entered.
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
     - Injection goes into ng, MNB1 feeds pcas from ng so the injected current also opens
       the cascodes, and gn is tied to pg by the start-up flag, never by en.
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
     - idd_off at tt: met. ff_hot reads 52 nA (stretch, printed, and pending). The
       planted fault no_en_gating (MPJ2's gate at vss) gives 1031 nA at tt (idd bench on a
       patched copy) and fails idd_off (faults check of the CI run: pass).
   * - DR-6
     - medium
     - R2 sized for 140 nA from the ideal law gives about 154 ppm/C at tt.
     - R2/R1 set from the whole circuit's box drift at tt: 163 and 21 units (7.76),
       see the design failures note.
     - drift at every corner: met. The model's optimum R2/R1 is not built yet (model
       pending).
   * - DR-7
     - high
     - A simple MP6 at 0.7 V copies MP3 at V_BE, so the NTC copy drifts by 0.114 V / V_A.
     - MP3 and MP6 are both cascoded from pcas. MP4 stays simple.
     - drift at every corner: met.
   * - DR-8
     - medium
     - With PMOS cascodes only, MN2's drain moves with vdd, giving about 34 dB PSRR and
       0.8 % line.
     - MN2 is cascoded (MNC2 with its ncas replica). MN1 stays a plain diode, see A-1.
     - psrr at every corner and both taps: met. line_regulation (stretch): met.
   * - DR-9
     - high
     - The npn13G2 area term and a narrow rhigh unit push the 3 sigma sum to 4.89 % of 5 %.
     - Q1 is four instances. R1, R2 and R3 use one rhigh unit of 1 um x 20 um.
     - vref_low and vref_high at 100 samples: status in the README. The model's budget is
       not built yet.
   * - DR-10
     - high
     - The R2 node's pole at 0.1-0.4 MHz needs several pF on gn, and slewing it from vdd
       takes much of the wake time.
     - Cc is 2.4 pF with the OTA tail at an eighth of a pair unit, sized on the loop
       bench. gn is precharged from pg by the start-up, so it barely slews.
     - phase_margin at every corner: met, 65.5 degrees at ff_hot at the worst.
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
     - A configuration of kind analog for ptat_gen, whose vref, wake and ramp benches
       place the extracted netlist in the whole reference at every corner and both taps.
       Not built yet, because the PTAT core is not drawn.
     - Listed as pending (ptat_gen_extracted). Every drift and wake row is marked met on
       the schematic only.
   * - DR-13
     - medium
     - A slow tail (2.5 % with a 1 ms time constant) moves less than 0.1 % over the last
       50 us, so a settling measure against the end value passes a wake that is 2 % off
       at 200 us.
     - Already handled. Settling is measured against the live DC point of the same run,
       and no value is given when the end of the transient differs from it by more than
       0.1 %.
     - pytest case wake_slow_tail gives no value: pass.

Review of the architecture changes
----------------------------------

Three changes against the plan were reviewed by one further reviewer who had no part in
them, working from the specification, the plan and the circuit, by hand calculation and
short ngspice runs at one corner at a time.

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
     - MND and MNC were lengthened to 4 um and the keeper MNK removed. The start-up now
       draws 12.2 nA at ff_hot (idd bench, ff_hot). MPE is not lengthened yet.
     - istart_live at tt: met. The ff_hot figure stays open and is listed as pending.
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
     - Not fixed yet. Each long device is to become a series stack of devices of 10 um or
       less with a common gate.
     - Listed as pending (long_channel_stacks).
