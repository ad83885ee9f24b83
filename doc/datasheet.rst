arete-ref voltage reference
===========================

arete-ref is a nanopower voltage reference for IHP SG13G2 that gives 0.6 V or 0.7 V
from a 1.08 V to 1.32 V supply, over 0 to 70 C. It can be trimmed, draws 0.65 uA at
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
unit segment (1 um x 20 um), R1 and R2 as strings of 21 and 186 units, so their spread
and temperature coefficient cancel in the ratios. R3 is a ladder of 360 units with a
trim window of 32 points at each tap (see Trim). At the reset code the 0.6 V tap sits
102.25 units above vss and the 0.7 V tap 120 units, and the ladder's top 123.75 units. Cascoded
PMOS mirrors copy both currents into R3. A start-up circuit and power-down switches
complete the cell.

Block diagram
-------------

::

    vdd ─┬──────────────────┬──────────────────────┬────────────────────┐
         │ ptat_gen         │ ntc_gen              │ sum_out            │
         │ MP1/MP2 + casc   │ OTA (5T), tail from  │ MP5 + casc (PTAT)  │
         │ MN1 x1, MN2 x8   │   a PTAT copy        │ MP6 + casc (NTC)   │
         │ MNX, MNX2 on MN1 │ MP3 + casc -> R2     ├── top ─────────────┤
         │ MNC2, MND2 x6    │ MP4 (simple) -> Q1   │ trim_ladder        │
         │   on MN2         │ Q1: 4 x npn13G2      │ R3, 2 x 32 points  │──► vref
         │ R1, pcas bias    │ Cc on go, to vdd     │ mux (tap0-31), sel │
         └─ pg pcas ncas ng ┴─ go/gn, vbe, vr2 ────┴────────────────────┘
            startup: senses pg and V(R2); injects into ncas2, ties gn to pg until both are live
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
     - MN1 and MN2 (8.5u/5.8u units) with R1 in MN2's source, two stacked NMOS diodes
       (MNX, MNX2) on MN1 and two cascodes (MNC2, MND2) on MN2, PMOS mirror MP1/MP2 with low-voltage cascodes, pcas bias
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
     - live flag, NTC sense on V(R2), injection into ncas2, gn-to-pg switch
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

Every pin is a 0.6 x 2 um rectangle of Metal3 on the top edge of the macro
``arete_ref``, whose abstract (LEF, CLASS BLOCK) gives its size, its pins and one
obstruction a layer over its drawn metal (see Layout).

Every testbench drives en and sel from vdd-level sources through 10 kohm, with 1 us
edges where en switches. The untrimmed benches hold the select lines at the reset code
through 10 kohm.

Electrical characteristics
--------------------------

Every figure in the table below comes from the whole CI run (``.ci/run`` in a clean
clone) on revision 918e7b1, at the trim's reset code 16. In that run every block is the
netlist extracted from its own drawn layout, with drawn junction areas and wiring
capacitance and no wiring resistance, and the six blocks are joined as in the schematic,
without the wiring of the macro. Every figure below met its limit in that run. On the
drawn macro PSRR is lower and misses the own 40 dB at some corners (see PSRR of the
drawn macro). The corners are those of the specification (tt, 1.2 V, 27 C; ss_cold, ss,
1.08 V, 0 C, passives wcs; ff_hot, ff, 1.32 V, 70 C, passives bcs). Rows with five
corners add the two corners where transistors and passives are crossed (ss, 0 C, 1.08 V
with res, cap and hbt bcs; ff, 70 C, 1.32 V with res, cap and hbt wcs). Typical is tt,
and two figures in one cell are the 0.6 V and 0.7 V taps. The corner that gives the
least or greatest value is in parentheses. vref is loaded by 1 pF in every bench.

.. list-table:: Electrical characteristics, CI run on revision 918e7b1, every block
   extracted from its layout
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
     - -0.82 (ff, passives wcs)
     - -0.57
     - 0.38 (ff_hot)
     - %
     - -5 to 5
     - wake
   * - VREF after wake, error against 0.7 V
     - 5
     - -0.24 (ff, passives wcs)
     - 0.02
     - 0.96 (ff_hot)
     - %
     - -5 to 5
     - wake
   * - VREF after wake at tt over 0 to 70 C and 1.08 to 1.32 V, both taps
     - tt
     - -0.72
     - 
     - 0.15
     - %
     - -5 to 5
     - wake
   * - VREF at mean - 3 sigma, 0.6 V tap, 100 mismatch samples, over 0 to 70 C and
       1.08 to 1.32 V
     - 5
     - 0.5800 (ss_cold)
     - 0.5821
     - 0.5860 (ss, passives bcs)
     - V
     - at least 0.57
     - vref
   * - VREF at mean + 3 sigma, as above
     - 5
     - 0.6105 (ss_cold)
     - 0.6107
     - 0.6140 (ff_hot)
     - V
     - at most 0.63
     - vref
   * - Drift, box method over 0 to 70 C at the corner's supply
     - 5
     - 22.0 / 22.1 (tt)
     - 22.0 / 22.1
     - 51.7 / 51.8 (ss_cold)
     - ppm/C
     - 150; 75 at ff, 70 C (own)
     - vref
   * - Line regulation, 1.08 to 1.32 V
     - 5
     - 0.12 / 0.12 (ss_cold)
     - 0.13 / 0.13
     - 0.19 / 0.17 (ff, passives wcs)
     - %
     - 1 (stretch); 0.3 (own)
     - vref
   * - Supply current
     - tt
     - 
     - 0.64
     - 
     - uA
     - 1.8
     - idd
   * - Power-down current, en low
     - 3
     - 0.13 (ss_cold)
     - 0.61
     - 6.3 (ff_hot)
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
     - 20.4 (ff_hot, 0.6 V)
     - 26.0 / 31.6
     - 55.0 (ss_cold, 0.7 V)
     - us
     - 200
     - wake
   * - Wake from en, worst of 30 mismatch samples, 0.6 V tap
     - 3
     - 21.3 (ff_hot)
     - 31.6
     - 55.7 (ss_cold)
     - us
     - 200 (own)
     - wake
   * - Wake from vdd crossing 1.08 V on a 10 us ramp, en tied high
     - 3
     - 17.5 (ff_hot, 0.6 V)
     - 26.9 / 30.5
     - 60.5 (ss_cold, 0.7 V)
     - us
     - 200
     - ramp
   * - Restart after a 2 us supply drop to 0 V, 0.6 V tap
     - 3
     - 15.7 (ff_hot)
     - 20.9
     - 26.6 (ss_cold)
     - us
     - 200 (own)
     - restart
   * - PSRR at 1 kHz, vdd to vref, blocks joined without the macro's wiring
     - 5
     - 40.6 (ss_cold, 0.7 V)
     - 44.4 / 43.2
     - 46.0 (ff_hot, 0.6 V)
     - dB
     - at least 30; 40 (own)
     - psrr
   * - OTA loop phase margin
     - 5
     - 62.6 (ff, passives wcs)
     - 66.8
     - 70.5 (ss, passives bcs)
     - deg
     - at least 45
     - loop
   * - Python model against the transistors, worst over 0-70 C
     - 5
     - 0.026 (ss, passives bcs)
     - 0.047 / 0.045
     - 0.098 (ff, passives wcs)
     - %
     - at most 1
     - model

The accuracy rows take the mean and 3 sigma of 100 samples of transistor, resistor and
bipolar mismatch at each corner, and the least or greatest VREF of each sample over the
temperature sweeps at 1.08 V, the corner's supply and 1.32 V and over the supply sweep.
Against 0.6 V, the least and greatest of these (0.5800 V and 0.6140 V) are -3.3 % and
+2.3 %. Wake, ramp and restart times run to the last exit of VREF from a 1 % band
around the live operating point of the same run. Limits marked own are the project's
rows, and a stretch row gates nothing; pending ones are listed in the pending list with
their attempts. Supply, power-down and start-up current at the other corners, and every
block's shortest bench at thirteen crossing corners, are given in the crossing corners
document, from one run with every block extracted on revision 9c76bf4, outside CI.

PSRR of the drawn macro
-----------------------

In the extracted macro, gn, the gate line of the NTC mirrors, carries 150.5 fF of wiring
capacitance against 103.9 fF with the blocks joined. Of the 46.6 fF that the macro's
wiring adds, 6.2 fF go to vss and 39.3 fF to other nets, while Cc ties gn to vdd. This
lowers PSRR at 1 kHz. On the macro extracted whole and driven as in the psrr bench, PSRR
at 1 kHz is:

.. list-table:: PSRR at 1 kHz of the extracted macro, revision 99c92fb, outside CI
   :header-rows: 1

   * - Corner
     - 0.6 V tap (dB)
     - 0.7 V tap (dB)
   * - tt
     - 41.66
     - 40.34
   * - ss_cold
     - 38.51
     - 37.22
   * - ff_hot
     - 44.29
     - 43.23
   * - ss, 0 C, 1.08 V, passives bcs
     - 42.11
     - 40.81
   * - ff, 70 C, 1.32 V, passives wcs
     - 40.98
     - 39.92

The specification's 30 dB holds at every corner. The own 40 dB is missed at ss_cold on
both taps and at ff, 70 C with wcs passives on the 0.7 V tap, and stands in the pending
list. With every wiring capacitor on gn taken out of the macro's extracted netlist, PSRR
at 1 kHz is 44.70 / 43.41 dB at tt and 43.12 / 41.88 dB at ss_cold. The figures come
from ``signoff sim`` of the psrr bench in a copy of the macro's configuration with the
psrr bench and both crossed corners added, kept outside the project, one run a corner
and tap without mismatch. The last two come from the same decks with those capacitors
deleted. The capacitances are summed by net from the extracted netlists of these runs
and of the psrr runs with the blocks joined.

Curves
------

The curves are drawn by ``doc/plots.py`` from the runs of ``make plots``, which
simulated the cells and benches of revision 9c76bf4 at tt, ss_cold and ff_hot without
mismatch, with every block extracted. The footer of each plot names the revision it was
drawn on (7570403, whose cells and benches are those of 9c76bf4). The drift and
settling times in the legends are those of that run.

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

.. figure:: psrr.png

   PSRR against frequency at each corner and both taps, blocks joined without the
   macro's wiring. The row judges 1 kHz. The rejection is 47 to 52 dB at low
   frequency, falls from a few hundred hertz to its least value of 19.0 to 21.6 dB at 32
   to 63 kHz, and lies between 31 and 38 dB above 1 MHz (psrr bench at the three
   corners, ten points a decade, revision 99c92fb, outside CI). On the drawn macro the
   least value is 15.6 to 18.4 dB at 25 to 63 kHz at the same corners (the runs of PSRR
   of the drawn macro). The mechanism of the dip was not analysed.

.. figure:: noise.png

   Output noise density at tt, both taps, from .noise of the whole circuit.

Model and noise
---------------

The Python model sums the PTAT and NTC currents into R3, with each parameter taken
from a block simulation at the same corner (the PTAT core alone for V(R1) and I_PTAT,
Q1 for V_BE and its slope, the R2 and R3 strings, the NTC generator on the core for the
OTA offset, and the same loop with power-down and start-up live for the clamps' leakage,
MP4's copy and each output mirror at the shared top of R3). Each tap's share of R3 is
read from the ladder deck at the code in force. Its VREF agrees with the whole circuit
within 0.05 % at tt, 0.03 % at ss_cold and 0.08 % at ff_hot over 0-70 C at the reset
code, and its box drift within 1.3 ppm/C of the transistors' at those corners and
within 0.9 ppm/C at the crossed corners (model bench, CI run on revision 918e7b1, every
block extracted). Its error terms, as shares of VREF at tt, are 4.2 % for the pair's
excess over U_T ln 8, -0.41 % for the OTA's systematic offset, -0.07 % for the clamps'
leakage and under 0.06 % for each mirror ratio. Its optimum R2/R1 is 8.97 at tt, 9.15
at ss_cold and 8.58 at ff_hot, against the netlist's 8.86. The rhigh units alone give
VREF a sigma of 0.17 % at tt, about a fifth of the sigma in the 100-sample rows.

.. list-table:: Output noise at tt (``make noise`` on revision 79c4db7; the estimate
   from the devices' thermal and flicker terms)
   :header-rows: 1

   * - Figure
     - .noise, 0.6 / 0.7 V tap
     - Estimate, 0.6 / 0.7 V tap
     - Unit
   * - Density at 1 kHz
     - 1968 / 2307
     - 2433 / 2853
     - nV/sqrt(Hz)
   * - rms, 0.1 to 10 Hz
     - 81.1 / 95.2
     - 129 / 151
     - uV
   * - rms, 10 Hz to 100 kHz
     - 281 / 322
     - 402 / 451
     - uV

The flicker noise of the PMOS mirrors makes most of it (78 % of the power at 1 kHz and
87 % at 1 Hz in a per-device summary of .noise at tt on revision ebca3a4). A user who needs less low-frequency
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

Trim
----

The radio's controller trims VREF once, at test or at first boot, keeps the code in its
own non-volatile memory and restores it at every wake. The search must run between 17 C
and 37 C for the trimmed accuracy below to hold (see the table of search temperatures). A
first-boot trim is therefore taken only when the radio's own temperature sensor reads
17 to 37 C, and otherwise deferred to a later boot. The trim moves each tap along R3
in quarter-unit steps. R3 is one ladder of 360 rhigh units. From vss it holds 98 units
and a quarter, the 0.6 V window of 32 trim points, ten units, and the 0.7 V window of 32
points, whose last point is the ladder's top. Neighbouring points of a window are a
quarter unit apart, made of four units in parallel, so every step is built from the
one unit segment and its ratio to R1 and R2 holds over process and temperature. One
code selects point N of both windows at once, and sel then chooses the window. At the
reset code 16 the taps sit exactly where the untrimmed design has them, 102.25 and 120
units above vss, and every row of the specification is judged there.

The mux (cell ``trim_ladder``, generated by ``cells/trim_mux.py``) has one transmission
gate (0.15u/0.13u NMOS and PMOS) a point and window, and one inverter a select line,
whose NMOS returns through a footer that en cuts, to save leakage in power-down. The
mux carries no DC current, so the ladder's points do not move with the code.

.. list-table:: Trim pins of the reference and ports of ``trim_ctrl``
   :header-rows: 1
   :widths: 18 10 72

   * - Pin or port
     - Direction
     - Function
   * - tap0 to tap31 (reference)
     - input
     - One-hot code from ``trim_ctrl``'s ``tap``. tap16 alone is the reset code.
   * - clk, rst_n
     - input
     - Controller clock (50 MHz). Reset is asserted asynchronously and released on a
       clock edge, and sets the code to 16 with busy and done low.
   * - load, code_in[4:0]
     - input
     - Writes a stored code on the next edge, clears busy and done, and aborts a
       search.
   * - start
     - input
     - Starts a successive-approximation search. A start during a search restarts it.
   * - above
     - input
     - The controller's comparison, high while VREF is above its target. It passes a
       two-flop synchroniser.
   * - busy, done
     - output
     - Search running, and search ended until the next start or load.
   * - code[4:0], tap[31:0]
     - output
     - The code in force, for the controller to store, and its one-hot select lines,
       straight from flops.

A search sets the trial bit, starting from code 16, waits 2000 cycles (40 us at 50 MHz,
the parameter SETTLE), samples ``above`` and clears the trial bit if VREF was above the
target. Each of the five steps takes SETTLE + 2 cycles, so a search lasts 10010 cycles,
200.2 us. It ends on the highest code whose VREF is not above the target, within one
step below it. A restore by ``load`` takes one clock edge, and VREF then moves to the new
code with the settling below, or with the wake if the reference is powered down.

.. list-table:: Trim figures, CI run on revision 918e7b1, every block extracted
   :header-rows: 1
   :widths: 40 12 12 12 8 10 6

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Limit (own)
     - Bench
   * - Step from one code to the next, 0.6 V tap (least to greatest)
     - 0.2444 to 0.2446
     - 0.2445 to 0.2446
     - 0.2442 to 0.2444
     - %
     - 0.24 to 0.25
     - trim_steps
   * - Step, 0.7 V tap
     - 0.2082 to 0.2084
     - 0.2083 to 0.2085
     - 0.2081 to 0.2083
     - %
     - 0.205 to 0.22
     - trim_steps
   * - Range, codes 0 and 31 against code 16, 0.6 V tap
     - -3.91 / +3.67
     - -3.91 / +3.67
     - -3.91 / +3.66
     - %
     - -3.9 / +3.65
     - trim_steps
   * - Range, 0.7 V tap
     - -3.33 / +3.12
     - -3.33 / +3.12
     - -3.33 / +3.12
     - %
     - -3.3 / +3.1
     - trim_steps
   * - Trimmed error over 0 to 70 C and 1.08 to 1.32 V, 0.6 V tap, mean - 3 sigma / mean + 3 sigma
     - -0.56 / +0.28
     - -0.65 / +0.40
     - -0.52 / +0.54
     - %
     - -1 to 1
     - trim
   * - Trimmed error, 0.7 V tap
     - -0.57 / +0.26
     - -0.67 / +0.37
     - -0.49 / +0.50
     - %
     - -1 to 1
     - trim
   * - Code found, 0.6 V tap, least to greatest of 30 samples (mean -/+ 3 sigma)
     - 13 to 24 (9.4 to 27.4)
     - 13 to 25 (10.2 to 28.5)
     - 10 to 21 (7.1 to 24.4)
     -
     - 1 to 30
     - trim
   * - Code found, 0.7 V tap
     - 10 to 23 (5.7 to 26.4)
     - 10 to 23 (6.2 to 27.7)
     - 7 to 19 (3.4 to 22.5)
     -
     - 1 to 30
     - trim
   * - VREF through the mux against its trim point, 27 C, 0.6 / 0.7 V tap
     - 0.0000 / -0.0014
     - 0.0000 / -0.0003
     - 0.0003 / -0.0061
     - %
     - -0.05 to 0.05
     - trim
   * - Settling of a 16-code step (8 to 24), 0.7 V tap, to 0.05 %
     - 26.4
     - 35.2
     - 17.9
     - us
     - 40 at ss_cold
     - trim_settle
   * - Leakage of the off trim switches into a window's output
     -
     -
     - 0.0083
     - nA
     - 0.1 at ff_hot
     - mux_leak

.. list-table:: Trimmed error against the search temperature, mean - 3 sigma / mean + 3
   sigma of 30 samples over 0-70 C and 1.08-1.32 V, 0.6 V tap and 0.7 V tap (trim bench,
   ``signoff sim ... --at search_temp=17,27,37`` on revision ccdd782, every block
   extracted, before the taps moved up one unit, which shifts every code found by 4 and
   leaves the trim points where they were, and before the second NMOS cascode and the
   0.6 V tap at 102.25 units; not rerun since)
   :header-rows: 1
   :widths: 16 28 28 28

   * - Search at
     - tt (%)
     - ss_cold (%)
     - ff_hot (%)
   * - 17 C
     - -0.93 / +0.23, -0.81 / +0.22
     - -0.91 / +0.35, -0.76 / +0.36
     - -0.69 / +0.59, -0.64 / +0.54
   * - 27 C
     - -0.82 / +0.33, -0.73 / +0.27
     - -0.69 / +0.51, -0.79 / +0.40
     - -0.71 / +0.50, -0.65 / +0.49
   * - 37 C
     - -0.64 / +0.40, -0.72 / +0.28
     - -0.59 / +0.57, -0.59 / +0.57
     - -0.71 / +0.44, -0.67 / +0.48

The band's edges sit near the limit: a search at 17 C leaves -0.93 % at tt. Searches at
0 C and 70 C were run only on an earlier revision (952099e, outside the project) and
missed, with -1.18 % at ss_cold for 0 C and -1.29 % at ff_hot for 70 C.

The step and range figures are VREF through the mux at each code without mismatch, at
the corner's temperature and supply. The search runs at 27 C and the corner's supply on
each of 30 mismatch samples against the target 0.6 V or 0.7 V. The trim bench reads the
32 trim points of both windows from one operating point, finds the code with the Python
model of the search, then sets that code through the mux and sweeps 0 to 70 C at 1.08 V
and 1.32 V. Trimmed errors are the mean -/+ 3 sigma over those samples of the least and
greatest VREF of each sample against its target. Both crossed corners hold the
trimmed, code and step rows as well (ss, 0 C, 1.08 V with passives bcs: -0.41 / +0.37 %
and -0.35 / +0.41 %; ff, 70 C, 1.32 V with passives wcs: -0.82 / +0.28 % and -0.84 /
+0.25 %, CI run on 918e7b1). The controller's comparison and target
belong to the bench and not to the reference.

.. list-table:: VREF at each code, tt, 27 C, 1.2 V, without mismatch (trim_steps bench,
   ``make trim-tables`` on revision 9c76bf4, the tables in ``tests/cases/trim``)
   :header-rows: 1
   :widths: 10 20 20 20 20

   * - Code
     - VREF, 0.6 V tap (V)
     - Against code 16 (%)
     - VREF, 0.7 V tap (V)
     - Against code 16 (%)
   * - 0
     - 0.5733
     - -3.91
     - 0.6768
     - -3.33
   * - 1
     - 0.5747
     - -3.67
     - 0.6783
     - -3.12
   * - 2
     - 0.5762
     - -3.42
     - 0.6797
     - -2.92
   * - 3
     - 0.5776
     - -3.18
     - 0.6812
     - -2.71
   * - 4
     - 0.5791
     - -2.93
     - 0.6827
     - -2.50
   * - 5
     - 0.5806
     - -2.69
     - 0.6841
     - -2.29
   * - 6
     - 0.5820
     - -2.44
     - 0.6856
     - -2.08
   * - 7
     - 0.5835
     - -2.20
     - 0.6870
     - -1.87
   * - 8
     - 0.5849
     - -1.96
     - 0.6885
     - -1.67
   * - 9
     - 0.5864
     - -1.71
     - 0.6899
     - -1.46
   * - 10
     - 0.5879
     - -1.47
     - 0.6914
     - -1.25
   * - 11
     - 0.5893
     - -1.22
     - 0.6929
     - -1.04
   * - 12
     - 0.5908
     - -0.98
     - 0.6943
     - -0.83
   * - 13
     - 0.5922
     - -0.73
     - 0.6958
     - -0.62
   * - 14
     - 0.5937
     - -0.49
     - 0.6972
     - -0.42
   * - 15
     - 0.5951
     - -0.24
     - 0.6987
     - -0.21
   * - 16
     - 0.5966
     - +0.00
     - 0.7002
     - +0.00
   * - 17
     - 0.5981
     - +0.24
     - 0.7016
     - +0.21
   * - 18
     - 0.5995
     - +0.49
     - 0.7031
     - +0.42
   * - 19
     - 0.6010
     - +0.73
     - 0.7045
     - +0.62
   * - 20
     - 0.6024
     - +0.98
     - 0.7060
     - +0.83
   * - 21
     - 0.6039
     - +1.22
     - 0.7074
     - +1.04
   * - 22
     - 0.6054
     - +1.47
     - 0.7089
     - +1.25
   * - 23
     - 0.6068
     - +1.71
     - 0.7104
     - +1.46
   * - 24
     - 0.6083
     - +1.96
     - 0.7118
     - +1.67
   * - 25
     - 0.6097
     - +2.20
     - 0.7133
     - +1.87
   * - 26
     - 0.6112
     - +2.44
     - 0.7147
     - +2.08
   * - 27
     - 0.6126
     - +2.69
     - 0.7162
     - +2.29
   * - 28
     - 0.6141
     - +2.93
     - 0.7177
     - +2.50
   * - 29
     - 0.6156
     - +3.18
     - 0.7191
     - +2.71
   * - 30
     - 0.6170
     - +3.42
     - 0.7206
     - +2.92
   * - 31
     - 0.6185
     - +3.67
     - 0.7220
     - +3.12

``trim_ctrl`` in the stock OpenROAD flow for ihp-sg13g2 (``flow/run.sh``, CI run on
918e7b1) has 337 cells without fill on a core of 11685 um2, no violation after detailed routing, and a worst setup and hold slack of 12.33 and 0.223 ns at the slow corner and 14.40 and 0.065 ns at the fast corner, at 50 MHz. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners with a 5 % derate, and ``above`` and ``rst_n`` are bounded to one
period without a hold check because both enter synchronisers.

In one mixed-signal transient at tt (bench ``mixed``), ``trim_ctrl`` runs in Icarus
through ngspice's d_cosim and drives the mux of the whole reference: a wake from
power-down at the reset code, a search against the bench's comparison, the code stored
when done rises, power-down, a reset of the logic, a restore by load and a second
wake. The search took 200.3 us and ended on code 18, the dc search's code, and the
restore by load gave code 18 again. VREF at the end lay 0.08 % below 0.6 V and within
0.002 % of the dc table's VREF at code 18 (CI run on 918e7b1, every block extracted).

Enable and start-up
-------------------

en is a static input. With en high, the start-up senses the PTAT loop at pg and the NTC
branch at V(R2). Until both are live it injects current into ncas2, the top of the diode
stack on MN1, which reaches MN1 through MNX2 and MNX and opens both of MN2's cascodes,
and it ties gn to pg so that the NTC mirrors start near their operating point without
slewing Cc. Once both loops run the flag releases the injection and the tie, and the
start-up then draws its live current. No edge of en is used, so the same sequence runs
on a supply ramp with en tied high.

With en low, pwrdn clamps pg, pcas and gn to vdd and ng and ncas to vss, opens MN2's
branch from pg (dc2) and MNB1's return to vss (sb1), and the start-up's injection is
cut. vref is not clamped. It falls to vss through R3 and the tap switch, which sel keeps
on, with the time constant given under Output. The idd bench finds vref within 5 % of
its tap of vss 150 us after en falls.

A 150 fF MIM capacitor holds the start-up flag low during a supply ramp, against the
coupling of its PMOS wells and gates. After a drop of the supply to 0 V for 2 us the
flag capacitor keeps some charge and releases early on the next ramp. The NTC sense on
V(R2), which is linear in I_NTC, then holds the start-up until the NTC branch carries
its current.

The start-up's live current, the power-down current, the wake from en, the wake from a
supply ramp (vdd from 0 V in 10 us with en tied to vdd, timed from vdd crossing 1.08 V)
and the restart after a 2 us supply drop (timed from the second crossing of 1.08 V) are
given in the Electrical characteristics.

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
       186/21 (8.86). It was set from the whole circuit's box drift over the corners
       rather than from the ideal law, because V(R1) lies above U_T ln 8 (58.9 mV
       against 53.8 mV at tt).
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
     - Low-voltage PMOS cascodes on MP1/MP2, MP3, MP5 and MP6, and two NMOS cascodes on
       MN2 (MNC2 and MND2, six units each) biased by two diodes stacked on MN1 (MNX, MNX2),
       which hold both pair drains at one voltage. Line regulation is 0.12 to 0.19 % over
       1.08 to 1.32 V.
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

Layout
------

Every block is drawn by its own script from the kit's device cells, and every figure of
this datasheet simulates the six blocks as extracted from their drawings, with their
drawn junction areas and wiring capacitance (no wiring resistance). The macro
``arete_ref`` places the blocks in one row with the PMOS mirror rows of the PTAT core,
the NTC generator and the output mirrors in one band, the start-up and power-down on top,
and a channel of Metal4 tracks and rails above them. Its pins stand on the top edge.

.. figure:: arete_ref_layout.png

   The macro as drawn by ``make layout``, each block framed with its size in um.

The macro measures 549.23 x 173.44 um, 0.0953 mm2, over the budget of 0.06 mm2 for the
whole reference (CI run on revision 918e7b1). The blocks alone cover 0.0562 mm2, of which
the trim ladder and its mux take 0.0222 mm2; a smaller macro needs smaller resistor
arrays, not another floorplan. The macro is DRC clean in the kit's deck, its LVS
matches the schematic of the whole, and its own wake and function at the 0.6 V tap at
the three corners are within their limits on the extracted macro (same run).

What is not verified
--------------------

- Every row simulates the six blocks as extracted each on its own. The wiring between
  them in the macro (the Metal4 channel and the Metal3 risers) is simulated in CI for
  the wake and function at the 0.6 V tap at the three corners only, and outside CI for
  PSRR at 1 kHz at five corners (see PSRR of the drawn macro). The other rows were not
  run on the macro.
- The extraction gives wiring capacitance and no wiring resistance.
- The extraction writes Q1's four npn13G2 without the schematic's selft=0, so every
  extracted run simulates Q1 with the kit's self-heating network. The schematics' run
  of the vref bench at tt gives VREF within 0.03 mV and drift within 0.5 ppm/C of the
  extracted one (listed as pending, as a tool item).
- The macro covers 0.0953 mm2, over the 0.06 mm2 budget (listed as pending).
- Some mirror devices and cascodes sit less than 30 mV above their saturation voltage
  at the ff, 70 C corners and at ss_cold (the operating-point table of the mirrors,
  listed as pending); every row that depends on them is met.
- No silicon has been built or measured.
- Nine of the thirteen corners of the crossing corners document are not run by CI.
  They were run once, outside CI, on revision 9c76bf4 with every block extracted,
  without mismatch.
- Accuracy under mismatch and wake under mismatch were simulated on the 0.6 V tap only,
  with 100 and 30 samples. The 3 sigma figures assume a normal spread of those samples.
- Supply and start-up current are held and reported at tt only. Line regulation and
  PSRR are judged in CI at the three locked corners and both crossed corners, and
  power-down current, ramp and restart at the three locked corners only. The crossing runs outside CI give ramp, restart, PSRR and power-down
  current once at the other corners. Line regulation is not in its table.
- PSRR is judged at 1 kHz only. The curve against frequency is from the runs of
  ``make plots`` without mismatch.
- Output noise was simulated at tt only and is judged by no row. The hand estimate
  reads 59 % high from 0.1 to 10 Hz, because it treats the mirrors as weakly inverted.
- The model's error terms are systematic. Its resistor budget covers rhigh mismatch
  only, and the model is compared with the transistors without mismatch.
- Only a 1 pF load on vref was simulated.
- Only a 10 us supply ramp from 0 V and a 2 us drop to 0 V were simulated. Slower ramps,
  partial drops and en edges slower than 1 us were not.
- A change of sel while the reference runs was not simulated, nor a change of sel after
  a search on the other tap.
- The trim search on the transistors takes VREF at every code from one operating point
  of the ladder at 27 C and the corner's supply, and sets only the code found through
  the mux. The logic acts on the transistors in one mixed-signal transient at tt only.
- The trimmed accuracy rows take 30 samples at each corner, and their 3 sigma figures
  assume a normal spread. CI searches at 27 C. Searches at 17 C and 37 C were run at
  tt, ss_cold and ff_hot only, not at the crossed corners, and on revision ccdd782,
  before the second NMOS cascode and the 0.6 V tap at 102.25 units.
- At ff, 70 C, 1.08 V with passives wcs, outside CI, the trimmed error was -0.69 / +0.76 %
  (0.6 V tap) and -0.67 / +0.72 % (0.7 V tap) at mean -/+ 3 sigma of 30 samples (trim
  bench in the crossings configuration, revision ccdd782, every block extracted), with
  one NMOS cascode on MN2 and VREF rising 0.73 % from 1.08 to 1.32 V there. It was not
  rerun on the present circuit.
- The step settling was simulated for a step up from code 8 to 24, not for a step down
  or for other codes. The logic bench's transistor tables settle with one time
  constant of 8.5 us, the trim_settle bench's at ss_cold.
- A start-up that loses its NTC sense still passes every row (listed as pending under
  ``fault_no_ntc_sense``). Without it the restart took 83.9 us at ss_cold and 114.3 us
  at tt, inside its 200 us limit (cells of revision 3be00c1 with the extracted core,
  in a copy of the project outside CI).
- There are no ESD structures and no pads, and antenna rules have not been checked.
  The kit's DRC deck and the project's own LU.b and wide-metal spacing checks run on
  every block and on the macro; density rules do not.
- The source impedance above comes from hand runs outside CI, and its share of the
  tap switch from a small-signal difference.
