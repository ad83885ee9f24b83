# arete-ref

arete-ref is a 0.6 V / 0.7 V nanopower voltage reference for IHP SG13G2 (sg13_lv MOS,
rhigh, npn13G2). It draws under 1 uA at typical and wakes in tens of microseconds, so a
duty-cycled radio can power it down between packets. A weak-inversion NMOS pair with
N = 8 sets a PTAT current across R1, an OTA forces the V_BE of an npn13G2 across R2 for
an NTC current, and both currents are mirrored into R3, which is tapped at 0.6 V and
0.7 V by the static pin sel. Each tap can be trimmed in 32 quarter-unit steps of R3 by
the radio's controller through the logic `trim_ctrl`.

```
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
```

MN1 carries two stacked diodes, MNX and MNX2, and MN2 two cascodes of six units each,
MNC2 on MNX's gate and MND2 on MNX2's, all 5.8 um long. The pair units (8.5u/5.8u) keep
MN1 near weak inversion while its drain, which is also its gate, stays above 2 U_T at ff
and 70 C. There MN1's drain factor still depends on VDS, so MNX (3.8u) is sized to place
both drains within a few millivolts of each other at ff and 70 C, and the second cascode
holds MN2's drain when the supply moves: with MNC2 alone, its drain followed vdd and d2
rose 3.5 mV from 1.08 to 1.32 V at ff and 70 C, 0.75 % of VREF. The start-up injects at
the top of the diode stack (ncas2), so that both cascodes open together.

## Results

Every block in every figure below is the netlist extracted from its own drawn layout
(devices with their drawn junction areas and the wiring capacitance from Magic, no
wiring resistance), and the six blocks are joined as in the schematic, without the
wiring of the macro; signoff labels such runs "configured". The figures come from the
whole CI run, `.ci/run` in a clean clone with an empty HOME and `/usr/bin` first on
PATH, on revision 918e7b1, which passed in 31.9 minutes on 8 cores. The run before it,
on df79092, gave the same figures and failed only because the patch of one planted fault
no longer applied (see the design failures notes). Figures of the
locked limits are met at every corner below; limits marked own are the project's. Every row of
the specification is judged at the reset code 16, where both taps sit as they did
untrimmed. Two figures per cell are the 0.6 V and 0.7 V taps. The last two columns are
the corners where transistors and passives are crossed: ss, 0 C, 1.08 V with res, cap
and hbt bcs, and ff, 70 C, 1.32 V with res, cap and hbt wcs.

| figure | tt | ss_cold | ff_hot | ss, passives bcs | ff, passives wcs | limit | bench |
|---|---|---|---|---|---|---|---|
| VREF error after wake (%) | -0.57 / 0.02 | -0.67 / -0.08 | 0.38 / 0.96 | -0.06 / 0.54 | -0.82 / -0.24 | -5 to 5 | wake |
| VREF error at tt over 0-70 C and 1.08-1.32 V (%) | -0.72 to 0.15 | | | | | -5 to 5 | wake |
| least VREF at mean - 3 sigma, 0.6 V tap, 100 samples (V) | 0.5821 | 0.5800 | 0.5857 | 0.5860 | 0.5803 | at least 0.57 | vref |
| greatest VREF at mean + 3 sigma, 0.6 V tap, 100 samples (V) | 0.6107 | 0.6105 | 0.6140 | 0.6138 | 0.6106 | at most 0.63 | vref |
| drift, box 0-70 C (ppm/C) | 22.0 / 22.1 | 51.7 / 51.8 | 48.6 / 48.1 | 24.8 / 24.7 | 40.2 / 40.8 | 150; 75 at ff, 70 C (own) | vref |
| wake from en (us) | 26.0 / 31.6 | 52.4 / 55.0 | 20.4 / 22.1 | 38.2 / 39.0 | 32.0 / 34.9 | 200 | wake |
| wake from en, worst of 30 mismatch samples, 0.6 V tap (us) | 31.6 | 55.7 | 21.3 | | | 200 (own) | wake |
| wake from the supply ramp (us) | 26.9 / 30.5 | 58.7 / 60.5 | 17.5 / 19.3 | | | 200 | ramp |
| restart after a 2 us supply drop, 0.6 V tap (us) | 20.9 | 26.6 | 15.7 | | | 200 (own) | restart |
| PSRR at 1 kHz, blocks joined without the macro's wiring (dB) | 44.4 / 43.2 | 41.8 / 40.6 | 46.0 / 45.1 | 45.0 / 43.7 | 43.1 / 42.2 | 30; 40 (own) | psrr |
| OTA loop phase margin (deg) | 66.8 | 69.7 | 64.4 | 70.5 | 62.6 | 45 | loop |
| supply current (uA) | 0.64 | | | | | 1.8 at tt | idd |
| power-down current (nA) | 0.61 | 0.13 | 6.3 | | | 10 at tt (own) | idd |
| start-up current when live (nA) | 1.18 | | | | | 5 at tt (own) | idd |
| line regulation 1.08-1.32 V (%) | 0.13 / 0.13 | 0.12 / 0.12 | 0.17 / 0.17 | 0.13 / 0.13 | 0.19 / 0.17 | 1 (stretch); 0.3 (own) | vref |
| model against transistors, worst over 0-70 C (%) | 0.047 / 0.045 | 0.029 / 0.029 | 0.085 / 0.076 | 0.026 / 0.026 | 0.098 / 0.084 | 1 | model |
| V(R1) of the extracted core alone (mV) | 59.0 | 53.3 | 68.9 | | | 45 to 80 (own) | core |
| LU.b, farthest N+ from a substrate tie, worst cell (um) | 18.20 | | | | | 20 (own check) | make rules |

On the drawn macro, extracted whole, the wiring of the macro adds capacitance on gn, the
gate line of the NTC mirrors, which Cc ties to vdd, and lowers PSRR at 1 kHz. The
specification's 30 dB holds there, but the own 40 dB fails at ss_cold on both taps and
at ff, 70 C with wcs passives on the 0.7 V tap. The figures and their run are in the
datasheet (PSRR of the drawn macro), and the row stands in `signoff/pending` as
`macro_psrr`.

The trim rows are the project's own. Trimmed errors are the least and greatest VREF over
0-70 C and 1.08-1.32 V at the code that the search found at 27 C, against 0.6 or 0.7 V,
as mean - 3 sigma and mean + 3 sigma of 30 samples.

| trim figure | tt | ss_cold | ff_hot | ss, passives bcs | ff, passives wcs | limit (own) | bench |
|---|---|---|---|---|---|---|---|
| trimmed error, 0.6 V tap (%) | -0.56 / +0.28 | -0.65 / +0.40 | -0.52 / +0.54 | -0.41 / +0.37 | -0.82 / +0.28 | -1 to 1 | trim |
| trimmed error, 0.7 V tap (%) | -0.57 / +0.26 | -0.67 / +0.37 | -0.49 / +0.50 | -0.35 / +0.41 | -0.84 / +0.25 | -1 to 1 | trim |
| codes found, 0.6 / 0.7 V tap, 30 samples | 13-24 / 10-23 | 13-25 / 10-23 | 10-21 / 7-19 | 11-22 / 7-20 | 13-24 / 10-23 | 1 to 30, also at 3 sigma | trim |
| step, 0.6 / 0.7 V tap (%) | 0.2444 / 0.2082 least | 0.2445 / 0.2083 | 0.2442 / 0.2081 | 0.2445 / 0.2083 | 0.2440 / 0.2079 | 0.24 to 0.25 / 0.205 to 0.22 | trim_steps |
| range of the 0.6 V window below / above the reset code (%) | -3.911 / +3.667 | -3.912 / +3.667 | -3.909 / +3.664 | | | -3.9 / +3.65 | trim_steps |
| settling of a 16-code step, 0.7 V tap, to 0.05 % (us) | 26.4 | 35.2 | 17.9 | | | 40 at ss_cold | trim_settle |
| off-switch leakage into a window's output (nA) | | | 0.0083 | | | 0.1 at ff_hot | mux_leak |
| trim_ctrl in d_cosim against the dc search, final code difference | 0 | | | | | 0 | mixed |

| trim logic figure (CI run on 918e7b1) | value | limit (own) |
|---|---|---|
| testbench mismatches against the model, 14 tables, 3 999 919 cycle checks | 0 | 0 |
| reset test failures, 108 checks | 0 | 0 |
| violations after detailed routing | 0 | 0 |
| worst setup / hold slack, slow corner, 50 MHz, 5 % derate (ns) | 12.33 / 0.223 | 0 or more |
| worst setup / hold slack, fast corner (ns) | 14.40 / 0.065 | 0 or more |
| cells without fill, core area (um2) | 337, 11685 | |

The accuracy rows take the mean and 3 sigma of 100 samples at each corner, and the wake
row under mismatch takes the worst of 30 samples at each corner. Supply and start-up
current at the other corners, and each block's shortest bench at thirteen corners that
cross process, supply, temperature and passives, are in `doc/crossings.rst` (from `make
crossings` on revision 9c76bf4 with every block extracted, outside CI).

The blocks draw 0.65 uA at tt (idd bench). In a hand-run operating point at tt with the
extracted core (cells of revision fbc1d55, a scratch deck outside CI), the PTAT core
takes two branches of 94 nA and its pcas bias 42 nA, the NTC generator two branches of
104 nA and an OTA of 6 nA, and the output mirrors 199 nA. The start-up draws 1.2 nA
(idd bench).

![VREF over temperature at tt](doc/vref_temperature.png)

![wake from enable at each corner](doc/wake_enable.png)

The plots are drawn by `doc/plots.py` from the runs of `make plots` at tt, ss_cold and
ff_hot on revision 7570403 (the cells and benches of 9c76bf4), with every block
extracted, and each names its revision in a footer. The datasheet (`doc/datasheet.rst`)
shows them with the figures of the table above.

## Model

The Python model (`arete_ref/model.py`) sums the two currents into R3:

    VREF = s R3 (k_P (V(R1) + dV_R1) / R1 + k_N I_NTC)
    I_NTC R2 = V_BE(k_4 I_NTC) + V_os + dV_os

Here s is the tap's share of R3 at the code in force, read from the ladder deck (102.25
and 120 of 123.75 units at the reset code). dV_R1 and dV_os are the shifts of V(R1) and
of the OTA offset by the enabled pwrdn and startup cells, whose off clamps leak out of
MN1's branch (ng, ncas) and into the OTA's output (gn).
The model bench (`arete_ref/model_bench.py`, bench `model`) takes every parameter from
block decks at the corner (`benches/model_*.sp`), through signoff's header and netlist:
the PTAT core alone for V(R1) and I_PTAT over 0-70 C (so R1 = V(R1) / I_PTAT), Q1's
four npn13G2 at 100 and 200 nA for V_BE(T) and its slope, the R2 and R3 strings for
their values and the tap share, and the NTC generator on the core for the OTA offset
V_os. A last block deck runs the same loop with pwrdn enabled and startup live, as the
whole connects them, for dV_R1, dV_os and MP4's current against MP3's (k_4), and holds
each output copy at the top voltage of both copies into R3 for the mirror ratios k_P
and k_N. Only then is
the whole circuit simulated, and `err_pct` is the worst |model / transistors - 1| over
0-70 C at the corner's supply, one figure for each tap. The model's error terms are
printed as VREF shares: the pair's excess over U_T ln 8, the clamps' leakage on the PTAT
side (clamp_ptat) and on the NTC side (clamp_ntc), the mirror ratios, the OTA offset and
MP4's copy into Q1, with the model's box drift without the clamps' leakage beside it.

| figure (model bench, extracted, CI run on 918e7b1) | tt | ss_cold | ff_hot |
|---|---|---|---|
| model against transistors at the reset code, worst over 0-70 C (%) | 0.047 / 0.045 | 0.029 / 0.029 | 0.085 / 0.076 |
| box drift, model / transistors, 0.6 V tap (ppm/C) | 21.1 / 22.1 | 50.4 / 51.7 | 49.1 / 48.5 |
| the same, model without the clamps' leakage (ppm/C) | 19.9 | 51.3 | 64.0 |
| pair's excess over U_T ln 8, share of VREF (%) | 4.22 | 3.55 | 5.96 |
| clamps' leakage, PTAT side and NTC side, share of VREF (%) | -0.017, -0.051 | -0.008, -0.039 | -0.101, -0.104 |
| OTA offset (mV) and its share of VREF (%) | -4.4, -0.41 | -4.9, -0.45 | -4.0, -0.37 |
| OTA offset added by the clamps (mV) | -0.55 | -0.42 | -1.13 |
| optimum R2/R1 for least box drift (netlist 8.86) | 8.97 | 9.15 | 8.58 |
| VREF sigma from the rhigh units, 0.6 V tap (%) | 0.169 | 0.162 | 0.181 |

The limit of the model row is 1 % at every corner. At the crossed corners the model's
box drift is 25.7 / 24.8 ppm/C with bcs passives and 39.4 / 40.2 ppm/C with wcs
passives, model / transistors, in the same run. Without the live deck, the model read 95.0 against 74.6 ppm/C at ff_hot, see
"Model's box drift at ff_hot" in the design failures notes.

The resistor-ratio budget takes the kit's local mismatch of rhigh (5 %um on the sheet
resistance, 0.01 um^1.5 on width and length) for one 1u x 20u unit: 1.14 % a unit. With
21, 186 and about 102 independent units in R1, R2 and R3 below the 0.6 V tap, weighted by the
PTAT and NTC shares of the current, VREF's sigma from the resistors is 0.16 to 0.18 %.
The 100-sample accuracy rows spread about six times wider: (mean + 3 sigma of the
greatest VREF - mean - 3 sigma of the least) / 6 is 4.9 mV (0.82 %) at tt and 5.2 mV at
ss_cold, so the resistors are a small share and the pair, the mirrors, the OTA and Q1
carry the rest.

The output noise comes from .noise of the whole circuit at tt (`make noise`, bench
`noise`), with the hand estimate of `arete_ref/noise.py` beside it:

| figure at tt (`make noise` on 79c4db7) | .noise, 0.6 / 0.7 V tap | estimate, 0.6 / 0.7 V tap |
|---|---|---|
| output noise density at 1 kHz (nV/sqrt(Hz)) | 1968 / 2307 | 2433 / 2853 |
| rms noise, 0.1 to 10 Hz (uV) | 81.1 / 95.2 | 129 / 151 |
| rms noise, 10 Hz to 100 kHz (uV) | 281 / 322 | 402 / 451 |

The PMOS mirrors make most of it. In a per-device summary of .noise at tt on the cells
of ebca3a4 (one run of a scratch deck outside the project, not rerun since), MP1/MP2/MP5 and MP3/MP4/MP6 gave 78 %
of the output noise power at 1 kHz and 87 % at 1 Hz, nearly all flicker at 1 Hz. The
rhigh strings do make noise: R1, R3 and R2 gave 6.7, 1.3 and 0.8 % at 1 kHz, each within
5 % of its 4kT/R. The estimate takes the mirrors' flicker from the kit's PSP
coefficients in the weak-inversion limit, which reads 1.65 times too high in amplitude
for mirrors in moderate inversion, hence its 59 % excess from 0.1 to 10 Hz.

## Layout

Every block is drawn by a short script of its own in `layout/` from the kit's device
cells (nmos, pmos, rhigh, npn13G2, cmim, ptap1 and ntap1 of SG13_dev), on the shared row
placer `layout/rows.py`, and `make layout` redraws them all into `build/layout/`. Every
configuration simulates the six leaves as extracted from their drawings (devices with
their drawn junction areas and the wiring capacitance from Magic, no wiring resistance).
`layout/arete_ref.py` then places and wires the leaves into the macro `arete_ref` and
writes its abstract `arete_ref.lef`.

| leaf | matching as drawn |
|---|---|
| ptat_gen | MN1, MN2 (8.5u/5.8u) 3 x 3 common centroid with MN1 in the middle and a ring of 16 dummies; MNX between three MNC2 units on each side and MNX2 between three MND2 units on each side in the row above; MP1 and MP2 stacks crossed over two rows; R1 of 21 units side by side with a dummy at each end |
| ntc_gen | the OTA pair split into two fingers each, ABBA between dummies, the tail beside it; the load pair between dummies; MP3 and MP4 stacks crossed over two rows between dummies; Q1's four npn13G2 in one row with a dummy at each end; R2 of 186 units folded into three rows with a dummy unit at each end of every row; Cc (cmim) over R2, bottom plate on go, top plate on vdd |
| sum_out | MP5 and MP6 stacks crossed over two rows between dummies, as MP1 and MP2 in ptat_gen; MPC5 and MPC6 in the row above |
| trim_ladder | R3's 360 units folded into six rows from the one unit, a dummy unit at each end of every row, both trim windows starting at the same column so that point k of either window lies under one mux column; the 32 mux columns (select inverter and the two windows' transmission gates) in one row under straight select buses, the footer cut by en, and the tap switch |
| startup | no matched pair: the inverter and the flag's NMOS in one row, the switches and MPU in the PMOS row above, MPE's six long devices in two rows, CL (cmim) over the rows with its top plate on live |
| pwrdn | no matched pair: the inverter, the ng and ncas clamps and MNB1's return switch in one NMOS row, the pg, pcas and gn clamps and MN2's branch switch in one PMOS row |

Sources and drains drop to Metal2 tracks below each row, gates rise to the channel
above, and each net's tracks meet on a vertical Metal3 bus. Every port of a leaf ends
on Metal3 at the leaf's top edge, labelled on Metal1.

The wiring capacitance that the extraction gives on the nodes that matter, against the
wire loads that the schematics carried before the blocks were drawn (sums of every
capacitor on the node in the netlists of the leaves' own sign-off runs, CI run on
revision 91c13b9):

| node | estimate (fF) | extracted (fF) |
|---|---|---|
| ntc_gen gn / go | 5 / 5 | 32.2 / 41.8 |
| ntc_gen vr2 / vbe | 10 / 5 | 25.2 / 28.9 |
| sum_out top | 10 | 7.5 |
| startup live / e | 5 / 5 | 29.7 / 16.7 |
| trim_ladder points, 0.6 V / 0.7 V window, mean (greatest) | 5 | 8.7 (10.6) / 5.3 (7.2) |
| trim_ladder window outputs tap_low / tap_high | 20 | 27.6 / 33.2 |
| trim_ladder top / vref | | 3.8 / 1.7 |

The PTAT core's nodes, summed the same way in the extracted ptat_gen of the CI run on
918e7b1, carry 110.2 fF on ng, 72.1 fF on d2, 45.5 fF on ns, 55.6 and 61.7 fF on the
cascode gates ncas and ncas2, 35.7 and 25.1 fF on the cascode drains dc2b and dc2, and
43.8 and 57.3 fF on pg and pcas.

With these loads the OTA loop keeps 65.0 deg of phase margin at ff_hot and 63.0 deg at
ff with passives wcs (68.9 and 67.0 deg in the CI run on ce7605a, with only the PTAT core
drawn), and the wake from en at ss_cold takes 40.0 / 44.5 us on the two taps (51.0 /
53.3 us then). The restart after a supply drop at ss_cold went the other way, from 24.4
to 51.8 us, still inside its 200 us. All from the CI run on 91c13b9.

At the fast, hot, low-supply crossing with passives wcs (ff, 70 C, 1.08 V), which CI does
not run, the drawn blocks give a wake of 35.0 / 37.7 us, a restart of 26.1 us, 0.59 uA
and 4.5 nA in power-down, 62.8 deg of phase margin and 43.0 dB of PSRR at 1 kHz on the
0.6 V tap (make crossings on revision 9c76bf4, one run each without mismatch). Its
trimmed VREF was -0.69 / +0.76 % and -0.67 / +0.72 % at mean -/+ 3 sigma of 30 samples
on ccdd782 (trim bench in the crossings configuration), with one NMOS cascode on MN2 and
the 0.6 V tap at 103 units; it was not rerun on the present circuit.

### The macro

![floorplan of arete_ref](doc/arete_ref_layout.png)

ptat_gen, sum_out, ntc_gen and trim_ladder stand in one row, each lifted so that the
PMOS mirror rows MP1 to MP6 of the first three lie in one band with one orientation, with
sum_out between the two blocks that it copies. The start-up stands on ptat_gen and the
power-down on sum_out, each left of its host's port columns. Above all of them a channel
holds the vss and vdd rails (2 um, Metal4) and one Metal4 track for each net that joins
two leaves. Each port rises on Metal3 to its track, and the macro's pins rise on Metal3
to the top edge. The script refuses a riser that comes within 1 um of a leaf that it
passes. Every leaf ties its own substrate and wells.

The macro measures 549.23 x 173.44 um, 95,258 um2 (0.0953 mm2), over the budget of
0.06 mm2; ptat_gen grew from 117.65 to 143.75 um wide when its NMOS cascodes took the
pair's length, and to 146.15 x 117.08 um with the second cascode row. The leaves alone
cover 56,206 um2 (their bounding boxes in their own sign-off runs), and the band that
the mirror copies need (ptat_gen, sum_out and ntc_gen side by side) leaves no gap that
takes the ladder, so no floorplan of these leaves meets the budget; the row
`arete_ref_macro:spec:macro_area` stands in `signoff/pending` with the three floorplans
tried. On the extracted macro the wake at the 0.6 V tap takes 25.2, 54.0 and 21.0 us at
tt, ss_cold and ff_hot, and VREF settles -0.57, -0.67 and +0.38 % from 0.6 V. The
figures are from the CI run on revision 918e7b1.

| pin | layer | direction | use |
|---|---|---|---|
| vdd | Metal3, top edge | inout | power |
| vss | Metal3, top edge | inout | ground |
| en | Metal3, top edge | input | signal, high runs the reference |
| sel | Metal3, top edge | input | signal, low selects 0.6 V |
| vref | Metal3, top edge | output | the reference, unbuffered |
| tap0 to tap31 | Metal3, top edge | input | one-hot trim select from trim_ctrl |

Each pin is 0.6 x 2 um on Metal3 at the top edge. The LEF (`build/layout/arete_ref.lef`,
CLASS BLOCK) gives the size, the pins and one obstruction a layer over the drawn metal,
Metal1 to TopMetal1 (Metal5 and TopMetal1 are the plates of Cc in ntc_gen and of CL in startup).

### Configurations of the drawn cells

Each leaf has its own configuration of kind analog, `signoff/<leaf>.toml`: the kit's DRC
deck, LVS against its schematic, extraction, one row on the extracted leaf alone and,
where one catches a real slip, a planted fault in its layout script:

| configuration | own row | tt / ss_cold / ff_hot (CI run on 918e7b1) | planted fault, caught by LVS |
|---|---|---|---|
| ptat_gen | V(R1) of the core alone (mV) | 59.0 / 53.3 / 68.9 | MN1's source on ns |
| ntc_gen | the OTA's offset as a share of VREF, block alone (%) | -0.43 / -0.44 / -0.45 | the OTA's inputs swapped at the gates |
| sum_out | the current into top against the sum of its two inputs (%) | -0.053 / -0.028 / -0.112 | MP6's upper half gated from pg |
| startup | the live current at tt (nA) | 1.18 | MPJ2 gated from en in place of enb |
| pwrdn | the clamped nodes' greatest distance from their rails in power-down (mV) | 0.12 / 0.14 / 0.12 | MNCNC gated from en in place of enb |
| trim_ladder | both taps' heights at the reset code, 0.6 / 0.7 V tap (units) | 102.250 / 120.000, 102.250 / 120.000, 102.261 / 120.002 | a quarter group of three units |

`signoff/arete_ref_macro.toml` lists the macro alone, because a listed parent hides its
children's layout: DRC, LVS of the whole against `cells/arete_ref.sp`, its LEF
abstract, and the wake and function at the 0.6 V tap on the extracted macro at the three
corners, with its area. `make rules` runs the project's own check
(`layout/kit_rules.py`) of two kit rules on every drawn cell and on the macro: every N+
active outside an NWell lies within 20 um of a substrate tie (LU.b), and the space beside
wide lines on Metal1 to Metal5 and TopMetal2 (M1.e/f, Mn.e/f, TM2.bR). The floorplan is
drawn by `layout/png.py` and framed by `doc/plots.py` under `make floorplan`.

The circuit faults that the locked configuration plants (no_en_gating, cc_to_vss,
trim_points_swapped) are patches of the layout scripts, because the benches simulate the
drawn blocks; r2_units_216 patches the strings script, which both the schematic and the
drawing of R2 read.

## Trim

R3 is one ladder of 360 rhigh units with a window of 32 trim points at each tap, a
quarter unit (four units in parallel) apart. The leaf `trim_ladder` holds the ladder, a
one-hot mux of transmission gates driven by the select pins tap0 to tap31, and the tap
switch. At the reset code 16 both taps sit where the untrimmed design had them. The
datasheet gives the code table, the steps and ranges, and the timing of a search and a
restore. The trim bench (`arete_ref/trim_bench.py`) reads every trim point from one
operating point at 27 C, runs the Python search against the controller's target, sets
the code found through the mux and sweeps 0-70 C at both supply ends, at every corner
and mismatch sample. The found deck sets each tap, code and supply by `alter` after a
reset before every analysis, because the extracted Q1's thermal node otherwise carries its
state from one analysis into the next. The same file runs
`trim_ctrl` in ngspice through d_cosim (bench `mixed`).

## Trim logic

The radio's controller trims VREF once through the R3 ladder's one-hot mux of 2^W trim
points a tap, stores the code in its own memory and restores it at every wake. The trim
logic `trim_ctrl` (`rtl/trim_ctrl.sv`) drives that mux. It runs on the controller's
clock, which is closed at 50 MHz.

| port | direction | function |
|---|---|---|
| `clk`, `rst_n` | in | clock, and reset (asserted asynchronously, released on a clock edge) |
| `load`, `code_in[W-1:0]` | in | writes a stored code |
| `start` | in | starts a successive-approximation search |
| `above` | in | the controller's comparison, 1 while VREF is above its target, asynchronous to `clk` |
| `busy`, `done` | out | search running, and search ended (until the next `start` or `load`) |
| `code[W-1:0]` | out | the code in force |
| `tap[2^W-1:0]` | out | one-hot to the mux, from flops, equal to 1 << `code` on every cycle |

| parameter | default | meaning |
|---|---|---|
| `W` | 5 | code width |
| `RESET_CODE` | 16 | code after reset, where both taps are untrimmed |
| `SETTLE` | 2000 | cycles from a tap change to the sample of `above` (40 us at 50 MHz) |

A search begins on the edge that samples `start`, and `busy` is high from the next cycle.
The first trial is the usual SAR start, 2^(W-1) (MSB set, lower bits clear). Each later
trial sets the next bit down on top of the bits already decided. Every trial is held for
SETTLE + 2 cycles. The first stage of the `above` synchroniser samples the comparison
exactly SETTLE cycles after the tap moved, the second stage passes it on, and at the end
of the step the trial bit is cleared if `above` was 1 and kept otherwise. After the LSB,
`busy` falls and `done` rises, so a search takes W (SETTLE + 2) cycles (10010 cycles, or
200.2 us, at the defaults). On a monotonic table the search ends on the highest code
whose VREF is not above the target, within one step below it where the target lies
inside the ladder's range.

A `load` writes `code_in` and its tap on the next edge, clears `busy` and `done`, and
aborts a search. It wins over a `start` in the same cycle. A `start` during a search
restarts it from the first trial. Reset sets `code` to RESET_CODE with its tap and clears
`busy` and `done` at once. Its release passes through two flops, so `load` and `start`
are ignored on the first two edges after `rst_n` rises. The file carries `timescale
1ns/1ps`, without which d_cosim runs of Icarus in ngspice freeze every output.

The Python model (`arete_ref/trim.py`) runs the same search on a table of VREF a code.
`search(table, target, settle=None, tau=0.0, width=5, start=None)` returns the final code
and the trial codes. With a settling time constant tau (cycles), the VREF seen at the
sample is V_new + (V_change - V_new) exp(-SETTLE / tau), where V_change is the VREF seen
when the code changed. `start` is that value for the first trial, by default its settled
VREF. Trim tables are text files: `#` comment lines, then one line each of `target`
(volts), `settle` (cycles), `tau` (cycles, 0 for settled) and `width`, then one
`code volts` row a code from 0 upward. `read_table` refuses a missing, repeated or
unknown entry, a row out of order, a count that does not match the width and any value
that is not a finite number.

The logic bench (bench `logic`, `make logic`) runs every table in `tests/cases/trim`, those
at the design's own settings (5 bits, 2000 cycles) with `trim_ctrl` at its defaults,
through the testbench `tests/rtl/trim_ctrl_tb.sv` in Icarus 13, which must be installed
at `/usr/local/bin`. The testbench plays the comparison from the table with the same
settling law in real arithmetic, and checks every cycle against the trials and final
codes of the model: `busy`, `done`, `code`, `tap` and unknown outputs, through a search
from reset, a load and a search from the loaded code, a restart during a search, a load
during a search, and a load with a start. The reset test (`tests/rtl/trim_ctrl_reset_tb.sv`)
checks that every output is known and at its reset value while `rst_n` is low, before
any clock edge, and after release, with the other inputs driven, unknown and floating,
at the default parameters and at W = 6. With driven inputs it also asserts `rst_n`
between edges during a search.

The figures of the logic bench and of the flow are in the results table above.

`flow/run.sh` (`make flow` runs it under the bench `flow`) takes `trim_ctrl` through the
stock OpenROAD flow for ihp-sg13g2 into `build/flow`. It repairs at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and its SDC sets a 20 ns clock
and a 5 % derate (early 0.95, late 1.05). `above` and `rst_n` are bounded to one period
and have no hold check, because both enter synchronisers.

The flow bench takes 1.6 to 2.0 minutes on 2 cores. Its slack is the flow's own, on its
extraction of the routed block at both corners.

## Commands

Run the reference at typical and print a table of its main figures (VREF at both taps,
drift, supply and power-down current, wake, PSRR, phase margin and the model's error):

    make typical

Run the tests (the measurement and layout-rule tests, the drawing of every block and
of the macro with the own rule check on each, then `signoff run` on every configuration
in `signoff/`):

    make test

Both commands first build a Python virtual environment in `build/venv` with the packages
of `requirements.txt` (numpy, scipy, pytest, matplotlib, klayout), because the system python3
refuses pip; every bench post runs from it. `.ci/run` installs the `python3-venv`
package where the venv module is missing and runs `make test`. `make plots` redraws the
plots of the datasheet, `make noise` runs .noise at tt beside the hand estimate, and
`make floorplan` redraws the macro's floorplan plot, and
`make crossings` runs the corners of `crossings/crossings.toml` once and
rewrites `doc/crossings_table.rst`. `make rtl` elaborates the trim logic in Icarus and
Yosys, `make logic` runs its testbench and reset test, and `make flow` takes it through
the OpenROAD flow.

## Sign-off

The project needs the `signoff` tool, which judges every bench against the
specification's limits at the corners tt, ss_cold and ff_hot. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in `signoff/pending` with its reason. `signoff/arete_ref_crossed.toml` holds drift,
the accuracy rows with 100 samples, wake at both taps, phase margin and the model's
agreement, at the specification's limits, at the two corners where transistors and
passives are crossed. The six configurations of the drawn leaves hold each to DRC, LVS
and its own row, and `signoff/arete_ref_macro.toml` holds the macro to DRC, LVS, its LEF
abstract, the wake and function at the 0.6 V tap and its area (see Layout).
`signoff/trim_ctrl.toml` holds the trim logic to its testbench, its reset test and the
flow's violations and slack. Its limits are its own, because no locked limits file names
the trim logic yet. `signoff/pending` lists the macro's area, over its budget (see
Layout); the own PSRR row on the drawn macro, which no configuration of CI runs; the
headroom of the mirrors and of MN2's NMOS cascodes, under 30 mV at some ff, 70 C and
ss_cold corners in the operating-point table (`doc/op_points.rst`); CI's time;
a planted fault that no row catches; and, under a reason that starts with 'tool:', the
self-heating switch of Q1 that the extraction drops, with the own check that stands in
for it.

CI time is not met. Runs on revision 91c13b9 and 730e842 took 53.7 and 47.2 minutes on
8 cores against the 30 minutes planned; the locked configuration's runs summed to 3.3
hours of one core, chiefly 309 vref runs, 93 trim runs and 104 wake runs. The cuts since
are in the design failures notes "Operating points that took a thousand iterations" and
"Cold points of the vref bench": operating points straight to gmin stepping in steps of
3, the trim's found deck by alter, the model's decks without a separate operating point,
every configuration at once, and the vref bench's sweeps from a live state at 0 C, where
Newton converges without gmin stepping. After each configuration `make signoff` prints
its benches' runs, wall span, summed run time and longest run. The CI run on 16e6716
took 48.4 minutes. On 918e7b1 CI took 31.9 minutes, and 30.7 on 86c719b with the same
figures. The vref bench's summed run time fell from 12,545 to 5,580 s in the locked
configuration and from 9,976 to 3,762 s in the crossed one (CI runs on 16e6716 and
918e7b1), and the wake (2,843 s) and trim (2,462 and 3,656 s) benches now lead. On
c86697b, which changed only documents, CI took 41.9 minutes, with every bench's summed
run time 22 to 43 % above that of 918e7b1, for a cause not found. The figures do not reach 30 minutes without dropping rows,
corners or samples, and CI's time stays in the pending list.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `arete_ref.sp` |
| `cells/rhigh_strings.py` | types out `rhigh_strings.sp`, the unit-segment strings of R1 and R2 and the trim ladder of R3 |
| `cells/trim_mux.py` | types out `trim_mux.sp`, the one-hot mux of the trim points, and the benches' select sources `benches/trim_code.sp` and `benches/trim_step_code.sp` |
| `crossings/` | the configuration of the crossing corners, run outside CI, and the script that tables its run |
| `benches/` | ngspice decks, one a bench, and the decks of the model and trim benches (`model_*.sp`, `trim_table.sp`, `trim_found.sp`, `trim_mixed.sp`), whose `.param` values and `$NAME` placeholders their scripts fill in |
| `layout/` | one drawing script a leaf, their shared row placer `rows.py`, the macro's placer and LEF writer `arete_ref.py`, the own rule check `kit_rules.py` and the plot script `png.py` |
| `rtl/` | the trim logic in SystemVerilog |
| `flow/` | the script, configuration, SDC and step scripts that take the trim logic through the OpenROAD flow |
| `arete_ref/` | the measurements called after each bench (`build/venv/bin/python -m arete_ref.post BENCH`), the model and its bench, the noise estimate, the table of `make typical`, the trim model and the logic and flow benches |
| `tests/` | pytest tests of the measurements, the layout-rule check and the trim model, on waveforms, GDS cells and trim tables generated in `tests/cases/`, the trim logic's testbenches in `tests/rtl/`, and the planted faults |
| `signoff/` | the configuration, the crossed-corner configuration, one configuration a drawn leaf, the macro's configuration, the trim logic's configuration, the copy of the locked limits and the pending list |
| `doc/` | the datasheet, design review findings, design failures, crossing corners, plots and their script |
| `requirements.txt` | the Python packages that the project imports |
