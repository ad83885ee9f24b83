arete-ref voltage reference
===========================

arete-ref is a nanopower voltage reference for IHP SG13G2 that gives 0.6 V or 0.7 V
from a 1.08 V to 1.32 V supply, over 0 to 70 C. It is untrimmed, draws 0.65 uA at
typical and settles within 1 % in tens of microseconds after enable, so a duty-cycled
radio can power it down between packets. It is built from sg13_lv MOS, rhigh resistors,
MIM capacitors and npn13G2 bipolars.

The reference sums two currents into a tapped resistor R3. A weak-inversion NMOS pair
with N = 8 (MN1 one unit, MN2 eight units) sets a PTAT current through R1, and a
five-transistor OTA forces the V_BE of a diode-connected npn13G2 (Q1, four instances)
across R2 for an NTC current.

::

    VREF = R3x (V(R1) / R1 + V_BE / R2),   V(R1) near U_T ln 8

R3x is the part of R3 below the selected tap. R1, R2 and R3 are built from one rhigh
unit segment (1 um x 20 um), R1 and R2 as strings of 21 and 182 units, so their spread
and temperature coefficient cancel in the ratios. R3 is a ladder of 358 units with a
trim window of 32 points at each tap (see Trim). At the reset code the 0.6 V tap sits 101
units above vss and the 0.7 V tap 118 units, and the ladder's top 121.75 units. Cascoded
PMOS mirrors copy both currents into R3. A start-up circuit and power-down switches
complete the cell.

Block diagram
-------------

::

    vdd ─┬──────────────────┬──────────────────────┬────────────────────┐
         │ ptat_gen         │ ntc_gen              │ sum_out            │
         │ MP1/MP2 + casc   │ OTA (5T), tail from  │ MP5 + casc (PTAT)  │
         │ MN1 x1, MN2 x8   │   a PTAT copy        │ MP6 + casc (NTC)   │
         │ MNX on MN1,      │ MP3 + casc -> R2     ├── top ─────────────┤
         │ MNC2 x6 on MN2   │ MP4 (simple) -> Q1   │ trim_ladder        │
         │ R1, pcas bias    │ Q1: 4 x npn13G2      │ R3, 2 x 32 points  │──► vref
         │                  │ Cc on go, to vdd     │ mux (tap0-31), sel │
         └─ pg pcas ncas ng ┴─ go/gn, vbe, vr2 ────┴────────────────────┘
            startup: senses pg and V(R2); injects into ncas, ties gn to pg until both are live
            pwrdn:   en = 0 clamps pg, pcas, gn to vdd and ng, ncas to vss, and opens MN2's
                     branch (dc2) and MNB1's return (sb1)

.. list-table:: Blocks and their current at tt (hand-run operating point with the
   extracted core, cells of revision fbc1d55, outside CI)
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Contents
     - Current
   * - ptat_gen
     - MN1 and MN2 (8.5u/5.8u units) with R1 in MN2's source, the NMOS cascode pair MNX
       and MNC2, PMOS mirror MP1/MP2 with low-voltage cascodes, pcas bias
     - two branches of 95 nA, bias 42 nA
   * - ntc_gen
     - OTA with its tail fed from ng, MP3 with cascode into R2, MP4 into Q1, Cc of
       2.4 pF from the OTA output to vdd
     - two branches of 104 nA, OTA 6 nA
   * - sum_out
     - MP5 and MP6 with cascodes into R3's top
     - 199 nA
   * - trim_ladder
     - R3 with both trim windows, the one-hot mux of the trim points, the tap switch and
       its inverter
     - leakage only
   * - startup
     - live flag, NTC sense on V(R2), injection into ncas, gn-to-pg switch
     - 1.2 nA when live
   * - pwrdn
     - enable inverter, clamps, the dc2 and sb1 switches
     - leakage only

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 22 56

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - Single supply of every block.
   * - vss
     - supply
     - 0 V
     - Ground and substrate.
   * - en
     - input
     - vss or vdd
     - Static CMOS level. High runs the reference, low powers it down.
   * - sel
     - input
     - vss or vdd
     - Static CMOS level. Low selects the 0.6 V tap, high the 0.7 V tap.
   * - vref
     - output
     - 0.6 or 0.7 V
     - Unbuffered tap of R3, 2.0 to 4.7 Mohm source impedance. Load of 1 pF to MOS gates
       only (see Output).
   * - tap0 to tap31
     - input
     - vss or vdd
     - One-hot trim code from ``trim_ctrl`` (see Trim). Exactly one line must be high
       whenever vref is used. tap16 alone is the reset code, at which both taps are
       untrimmed.

Every testbench drives en and sel from vdd-level sources through 10 kohm, with 1 us
edges where en switches. The untrimmed benches hold the select lines at the reset code
through 10 kohm.

Electrical characteristics
--------------------------

Every figure in the table below comes from the whole CI run (``.ci/run`` in a clean
clone) on revision f348bc2. In that run the PTAT core ``ptat_gen`` is the netlist
extracted from its drawn layout, with drawn junction areas and wiring capacitance, and
the other blocks are schematics with junction areas and estimated wire loads. signoff
labels such a run "schematic". The corners are those of the specification (tt, 1.2 V,
27 C; ss_cold, ss, 1.08 V, 0 C, passives wcs; ff_hot, ff, 1.32 V, 70 C, passives bcs).
Rows with five corners add the two corners where transistors and passives are crossed
(ss, 0 C, 1.08 V with res, cap and hbt bcs; ff, 70 C, 1.32 V with res, cap and hbt wcs).
Typical is tt, and two figures in one cell are the 0.6 V and 0.7 V taps. The corner that
gives the least or greatest value is in parentheses. vref is loaded by 1 pF in every
bench.

.. list-table:: Electrical characteristics, CI run on revision f348bc2, extracted PTAT
   core with the other blocks as schematics
   :header-rows: 1
   :widths: 27 8 15 10 15 6 10 9

   * - Parameter
     - Corners
     - Least
     - Typical
     - Greatest
     - Unit
     - Limit
     - Bench
   * - VREF after wake, error against 0.6 V
     - 5
     - -0.65 (ss_cold)
     - -0.55
     - 0.76 (ff_hot)
     - %
     - -5 to 5
     - wake
   * - VREF after wake, error against 0.7 V
     - 5
     - -0.51 (ss_cold)
     - -0.41
     - 0.90 (ff_hot)
     - %
     - -5 to 5
     - wake
   * - VREF after wake at tt over 0 to 70 C and 1.08 to 1.32 V, both taps
     - tt
     - -0.83
     -
     - -0.16
     - %
     - -5 to 5
     - wake
   * - VREF at mean - 3 sigma, 0.6 V tap, 100 mismatch samples, over 0 to 70 C and
       1.08 to 1.32 V
     - 5
     - 0.5795 (ss_cold)
     - 0.5821
     - 0.5866 (ff_hot)
     - V
     - at least 0.57
     - vref
   * - VREF at mean + 3 sigma, as above
     - 5
     - 0.6111 (ss_cold)
     - 0.6116
     - 0.6164 (ff_hot)
     - V
     - at most 0.63
     - vref
   * - Drift, box method over 0 to 70 C at the corner's supply
     - 5
     - 11.3 / 11.3 (ss, passives bcs)
     - 35.2 / 35.3
     - 82.4 / 82.4 (ss_cold)
     - ppm/C
     - 150
     - vref
   * - Line regulation, 1.08 to 1.32 V, 0.6 V tap
     - 3
     - 0.20 (ss_cold)
     - 0.24
     - 0.53 (ff_hot)
     - %
     - 1 (stretch)
     - vref
   * - Supply current
     - tt
     -
     - 0.65
     -
     - uA
     - 1.8
     - idd
   * - Power-down current, en low
     - 3
     - 0.07 (ss_cold)
     - 0.49
     - 6.1 (ff_hot)
     - nA
     - 10 at tt (own)
     - idd
   * - Start-up current when live
     - tt
     -
     - 1.18
     -
     - nA
     - 5 at tt (own)
     - idd
   * - Wake from en to VREF within 1 %
     - 5
     - 13.0 (ff_hot, 0.7 V)
     - 24.3 / 24.2
     - 30.4 (ss, passives bcs, 0.7 V)
     - us
     - 200
     - wake
   * - Wake from en, worst of 30 mismatch samples, 0.6 V tap
     - 3
     - 15.0 (ff_hot)
     - 26.4
     - 39.7 (ss_cold)
     - us
     - 200 (own)
     - wake
   * - Wake from vdd crossing 1.08 V on a 10 us ramp, en tied high
     - 3
     - 5.4 (ff_hot, 0.6 V)
     - 20.0 / 18.7
     - 35.9 (ss_cold, 0.7 V)
     - us
     - 200
     - ramp
   * - Restart after a 2 us supply drop to 0 V, 0.6 V tap
     - 3
     - 6.3 (ff_hot)
     - 19.6
     - 38.1 (ss_cold)
     - us
     - 200 (own)
     - restart
   * - PSRR at 1 kHz, vdd to vref
     - 3
     - 36.6 (ff_hot, 0.7 V)
     - 43.9 / 42.6
     - 44.8 (ss_cold, 0.6 V)
     - dB
     - at least 30
     - psrr
   * - OTA loop phase margin
     - 5
     - 67.0 (ff, passives wcs)
     - 71.4
     - 74.8 (ss, passives bcs)
     - deg
     - at least 45
     - loop
   * - Python model against the transistors, worst over 0-70 C
     - 5
     - 0.038 (ss, passives bcs)
     - 0.086 / 0.088
     - 0.342 (ff, passives wcs)
     - %
     - at most 1
     - model

The accuracy rows take the mean and 3 sigma of 100 samples of transistor, resistor and
bipolar mismatch at each corner, and the least or greatest VREF of each sample over the
temperature sweeps at 1.08 V, the corner's supply and 1.32 V and over the supply sweep.
Against 0.6 V, the least and greatest of these (0.5795 V and 0.6164 V) are -3.4 % and
+2.7 %. Wake, ramp and restart times run to the last exit of VREF from a 1 % band
around the live operating point of the same run. Limits marked own are the project's
rows, and a stretch row gates nothing. Supply, power-down and start-up current at the
other corners, and every block's shortest bench at thirteen crossing corners, are given
in the crossing corners document, from one run with the extracted core on revision
fbc1d55, outside CI.

Curves
------

The curves are drawn by ``doc/plots.py`` from the runs of ``make plots``, which
simulated the cells and benches of revision b6059e7 at tt, ss_cold and ff_hot without
mismatch, with the extracted PTAT core. That revision predates the trim ladder and mux,
and the curves were not redrawn since. The footer of each plot names the revision of
its run and marks a tree with changes. The drift and settling times in the legends are
those of that run, not of the table above.

.. figure:: vref_corners.png

   VREF against temperature at each corner's own supply, both taps, as error against
   the tap's nominal value.

.. figure:: vref_temperature.png

   VREF against temperature at tt for 1.08 V, 1.2 V and 1.32 V, both taps.

.. figure:: wake_enable.png

   Wake from enable at each corner and both taps (en through 10 kohm with a 1 us edge
   at 20 us).

.. figure:: wake_supply.png

   Wake from the supply ramp at each corner and both taps (vdd from 0 V in 10 us from
   5 us, en tied to vdd).

.. figure:: ptat_gen_layout.png

   The drawn PTAT core, from ``make layout``.

.. figure:: psrr.png

   PSRR against frequency at each corner and both taps. The row judges 1 kHz. Above
   about 5 kHz the rejection falls to about 22 dB between 50 and 100 kHz and rises
   again above 1 MHz. The mechanism of the dip was not analysed.

.. figure:: noise.png

   Output noise density at tt, both taps, from .noise of the whole circuit.

Model and noise
---------------

The Python model sums the PTAT and NTC currents into R3, with each parameter taken
from a block simulation at the same corner (the PTAT core alone for V(R1) and I_PTAT,
Q1 for V_BE and its slope, the R2 and R3 strings, the NTC generator on the core for the
OTA offset and MP4's copy, and each output mirror alone). Its VREF agrees with the whole
circuit within 0.09 % at tt and ss_cold and 0.25 % at ff_hot over 0-70 C (model bench,
CI run on revision f348bc2). Its error terms, as shares of VREF at tt, are 4.2 % for the
pair's excess over U_T ln 8, -0.45 % for the OTA's systematic offset of -4.8 mV, and
under 0.03 % for each mirror ratio. Its optimum R2/R1 is 8.80 at tt, 9.13 at ss_cold and
8.12 at ff_hot, against the netlist's 8.67. The rhigh units alone give VREF a sigma of
0.17 % at tt, about a fifth of the sigma in the 100-sample rows.

.. list-table:: Output noise at tt (``make noise`` on revision ebca3a4; the estimate
   from the devices' thermal and flicker terms)
   :header-rows: 1

   * - Figure
     - .noise, 0.6 / 0.7 V tap
     - Estimate, 0.6 / 0.7 V tap
     - Unit
   * - Density at 1 kHz
     - 1953 / 2279
     - 2406 / 2808
     - nV/sqrt(Hz)
   * - rms, 0.1 to 10 Hz
     - 80.6 / 94.2
     - 127 / 149
     - uV
   * - rms, 10 Hz to 100 kHz
     - 344 / 387
     - 399 / 446
     - uV

The flicker noise of the PMOS mirrors makes most of it (78 % of the power at 1 kHz and
87 % at 1 Hz in a per-device summary of .noise at tt). A user who needs less low-frequency
noise must filter vref, for example with a larger capacitor on a buffered copy.

Output
------

vref is an unbuffered tap of R3. Its source impedance is the part of R3 below the tap
plus the on-resistance of the tap switch, a transmission gate of a 0.5u/0.5u NMOS and a
0.5u/0.5u PMOS. The part of R3 above the 0.6 V tap leads only to the cascoded mirror
outputs and adds nothing. The resistance of one rhigh unit was taken from an operating
point of a single 1u x 20u rhigh in the kit's models at each corner's resistor model and
temperature, and multiplied by 101 units for the 0.6 V tap and 118 units for the 0.7 V
tap. The whole output impedance was then found by an AC current of 1 A into vref at 1 Hz
in the vref bench's netlist of the ``make plots`` runs (extracted PTAT core), with the
switch's share as the difference between vref and the tap node. Both are hand runs of
ngspice outside CI. The computed and simulated tap resistances agree within 0.1 %.

.. list-table:: Output source impedance at 1 Hz
   :header-rows: 1
   :widths: 14 16 18 16 18 18

   * - Corner
     - rhigh unit (kohm)
     - R3 below tap, 0.6 / 0.7 V (Mohm)
     - Switch, 0.6 / 0.7 V (kohm)
     - vref at 0.6 V tap (Mohm)
     - vref at 0.7 V tap (Mohm)
   * - tt
     - 29.7
     - 3.00 / 3.51
     - 11 / 16
     - 3.01
     - 3.52
   * - ss_cold
     - 39.5
     - 3.99 / 4.66
     - 40 / 44
     - 4.03
     - 4.70
   * - ff_hot
     - 20.2
     - 2.04 / 2.38
     - 7 / 9
     - 2.05
     - 2.39

The trim mux adds its own on-resistance in series. In the review runs of revision
cc8282a at ss_cold it was 63 kohm on the 0.7 V window at code 16 and 0.42 Mohm on the
0.6 V window, 0.69 Mohm at code 0, where the transmission gate's NMOS sees only 0.48 V
of gate drive. The table above predates the mux.

Every testbench loads vref with 1 pF, and no other load has been simulated. With 1 pF
the output time constant is 2.1 to 4.7 us, which is part of the wake times above. vref
must drive only the gates of MOS devices. Any current drawn from it flows through the
source impedance, so 1 nA moves VREF by 3 mV at tt and by 4 to 4.7 mV at ss_cold, and
thin-oxide gate leakage grows with gate area and temperature. A resistive load, a
sampled or switched capacitor (an ADC's sampling capacitor, a comparator's input), a
line routed to another block or any capacitance above 1 pF must be driven through a
buffer. A switched load removes charge that R3 restores only with the time constant
above. Each further picofarad adds 2.1 to 4.7 us to that time constant, and settling
to 1 % takes about 4.6 time constants, so by estimate 10 pF would add up to about
200 us to the wake at ss_cold. Coupling into vref sees the same impedance, so its
routing should be shielded from switching lines.

Enable and start-up
-------------------

en is a static input. With en high, the start-up senses the PTAT loop at pg and the NTC
branch at V(R2). Until both are live it injects current into ncas, which reaches MN1
through MNX and opens MN2's cascodes, and it ties gn to pg so that the NTC mirrors start
near their operating point without slewing Cc. Once both loops run the flag releases
the injection and the tie, and the start-up draws 1.18 nA at tt. No edge of en is used,
so the same sequence runs on a supply ramp with en tied high.

With en low, pwrdn clamps pg, pcas and gn to vdd and ng and ncas to vss, opens MN2's
branch from pg (dc2) and MNB1's return to vss (sb1), and the start-up's injection is
cut. The cell then draws 0.07 to 6.1 nA over the three corners. vref is not clamped.
It falls to vss through R3 and the tap switch, which sel keeps on, with the time
constant given under Output. The idd bench finds vref within 5 % of its tap of vss 150
us after en falls.

Wake from en is 13.0 to 30.4 us over five corners and both taps, and at most 39.7 us
over 30 mismatch samples at each corner on the 0.6 V tap. Wake from the supply ramp,
with vdd from 0 V in 10 us and en tied to vdd, is 5.4 to 35.9 us from the moment vdd
crosses 1.08 V. A 150 fF MIM capacitor holds the start-up flag low during the ramp,
against the coupling of its PMOS wells and gates. After a drop of the supply to 0 V for
2 us the flag capacitor keeps some charge and releases early on the next ramp. The NTC
sense on V(R2), which is linear in I_NTC, then holds the start-up until the NTC branch
carries its current, and VREF settles 6.3 to 38.1 us after the second crossing of
1.08 V.

sel is static. It must be set before en is raised or while en is low, because a change
of tap while the reference runs has not been simulated.

Changes from the 0.18 um original
---------------------------------

arete-ref ports the weak-inversion PTAT/NTC reference of *Integrated PTAT/NTC voltage
reference in 0.18 um CMOS* (semester project report, Microelectronic Systems
Laboratory, EPFL, A. Elmén, 2005, in French; title translated, with the foundry's name
left out), called the original report below. The
topology is kept: a weak-inversion pair with N = 8 and R1, an OTA that forces a junction
voltage across R2, and both currents summed into R3. The table lists what changed.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Item
     - Original report
     - arete-ref, and the reason
   * - Junction for V_BE
     - A diode-connected PNP with base and collector on ground (section 6.2.1), the
       substrate device of a CMOS process, with R2/R1 = 12.2 from a V_BE slope of
       -2.19 mV/K (section 8.4).
     - Four diode-connected npn13G2 instances, the kit's SiGe HBT, which is modelled
       with its own corners (hbt) and per-instance mismatch. Four instances average the
       kit's area mismatch, which is drawn per instance whatever its size. R2/R1 is
       182/21 (8.67). It was set from the whole circuit's box drift at tt rather than
       from the ideal law, because V(R1) lies above U_T ln 8 (59.0 mV against 53.8 mV
       at tt).
   * - Resistors
     - Non-salicided p-diffusion for its precision and high resistivity (section 8.4),
       1 um wide, R1 540 kohm, R2 6 Mohm, R3 3 Mohm (section 8.5.2).
     - rhigh, the kit's highest sheet resistance (1360 ohm/sq at typical against 260 for
       rppd), so the 9.5 Mohm of R1, R2 and R3 at tt fit in 321 units of 1 um x 20 um. Its
       temperature coefficient (-2300 ppm/K) and corner spread cancel in R3/R1 and
       R3/R2 because every resistor is made of the same unit.
   * - PTAT and output mirrors
     - Simple mirrors. I_PTAT moves by close to 6 % and VREF by 3 % for a supply of 1.0
       to 1.8 V, while I_NTC moves by 0.3 % (section 9.2.2). The report asks for an
       improved, for example cascoded, PTAT circuit (sections 10 and 11).
     - Low-voltage PMOS cascodes on MP1/MP2, MP3, MP5 and MP6, and an NMOS cascode pair
       (MNX on MN1, six MNC2 units on MN2) that holds both pair drains at one voltage.
       Line regulation is 0.20 to 0.53 % over 1.08 to 1.32 V.
   * - OTA bias
     - The tail current is to follow I_PTAT, to compensate the OTA's loss of gain with
       temperature, but an ideal current source was simulated (section 8.3).
     - The OTA tail is a transistor copy of the pair unit on ng, an eighth of its width,
       so its current is PTAT. No ideal source stands in the cell, and the small tail
       keeps the loop's crossover below the pole at the R2 node.
   * - Start-up
     - None. The circuit started in 200 us at worst (0 C) in simulation, the start
       depends strongly on leakage, and capacitive coupling in the PTAT circuit's
       transistors can block it entirely, so a start-up circuit must be added
       (section 9.2.3).
     - A current-injection start-up that senses both the PTAT loop and the NTC branch,
       with node precharge of gn, switches itself off when both run (see Enable and
       start-up).
   * - V_BE branch mirror
     - MP4 biases the bipolar (section 8.2).
     - MP4 stays a simple mirror held by the OTA, as the specification sets, because a
       cascode above V_BE was not expected to fit at 1.08 V and 0 C. MP4's current
       reaches VREF only through the logarithm in V_BE.

Power-down switches, the tap switch and the 0.6 V and 0.7 V taps are additions for the
duty-cycled radio. The original report asks for 0.9 to 1.8 V and a start-up time of 100
ms (section 2.1). arete-ref runs from 1.08 to 1.32 V and wakes within 200 us.

The specification's reason for MP4's simple mirror is a headroom reason. In the circuit
as built the cascoded MP3, whose drain also sits near V_BE, keeps 0.15 V across its
mirror stack and 0.31 V across its cascode at ss_cold, and MP4 has 0.46 V (hand-run
operating point at ss_cold with the extracted core, cells of revision fbc1d55, 0.7 V
tap, outside CI). A cascode on MP4 would therefore fit only with its stack about
0.15 V above V_BE, barely above the stack's saturation voltage. MP4 needs none, because
the OTA holds V_BE at V(R2), and MP4's copy error reaches VREF only through U_T ln k4,
where k4 is MP4's current against MP3's. The model gives that term as
``term_v_be_mirror_pct``, under 0.12 % at every corner.

What is not verified
--------------------

- Only the PTAT core (ptat_gen) is drawn. ntc_gen, sum_out, startup and pwrdn are
  schematics with estimated wire loads of 5 to 10 fF a node. There is no layout of the
  whole cell, so the wiring between blocks, coupling into vref and the area are
  unknown.
- The extraction of the drawn core gives wiring capacitance and no wiring resistance.
- No silicon has been built or measured.
- Nine of the thirteen corners of the crossing corners document are not run by CI.
  They were run once, outside CI, on revision fbc1d55 with the extracted core, without
  mismatch.
- Accuracy under mismatch and wake under mismatch were simulated on the 0.6 V tap only,
  with 100 and 30 samples. The 3 sigma figures assume a normal spread of those samples.
- Supply and start-up current are held and reported at tt only. Line regulation,
  power-down current, ramp, restart and PSRR are judged in CI at the three locked
  corners only. The crossing runs outside CI give ramp, restart, PSRR and power-down
  current once at the other corners. Line regulation is not in its table.
- PSRR is judged at 1 kHz only. The curve against frequency is from the runs of
  ``make plots`` without mismatch.
- Output noise was simulated at tt only and is judged by no row. The hand estimate
  reads 58 % high from 0.1 to 10 Hz, because it treats the mirrors as weakly inverted.
- The model's error terms are systematic. Its resistor budget covers rhigh mismatch
  only, and the model is compared with the transistors without mismatch.
- Only a 1 pF load on vref was simulated.
- Only a 10 us supply ramp from 0 V and a 2 us drop to 0 V were simulated. Slower ramps,
  partial drops and en edges slower than 1 us were not.
- A change of sel while the reference runs was not simulated, nor a change of sel after
  a search on the other tap.
- The trim ladder and mux are schematics with estimated wire loads of 5 fF a trim point
  and 20 fF a window output. Their layout and the whole cell's area are not known.
- The trim search on the transistors takes VREF at every code from one operating point
  of the ladder at 27 C and the corner's supply, and sets only the code found through
  the mux. The logic acts on the transistors in one mixed-signal transient at tt only.
- The trimmed accuracy rows take 30 samples at each corner, and their 3 sigma figures
  assume a normal spread. The search was simulated at 27 C only.
- The step settling was simulated for a step up from code 8 to 24, not for a step down
  or for other codes. The settling time constant of the transistor trim tables is the
  one measured at tt.
- A start-up that loses its NTC sense still passes every row (listed as pending under
  ``fault_no_ntc_sense``). Without it the restart took 83.9 us at ss_cold and 114.3 us
  at tt, inside its 200 us limit (cells of revision 3be00c1 with the extracted core,
  in a copy of the project outside CI).
- There are no ESD structures and no pads, and antenna rules have not been checked.
  The kit's DRC deck and the project's own LU.b and wide-metal spacing checks were run
  on the drawn core only.
- The source impedance above comes from hand runs outside CI, and its share of the
  tap switch from a small-signal difference.
