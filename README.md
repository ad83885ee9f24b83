# arete-ref

arete-ref is a 0.6 V / 0.7 V nanopower voltage reference for IHP SG13G2 (sg13_lv MOS,
rhigh, npn13G2). It draws under 1 uA at typical and wakes in tens of microseconds, so a
duty-cycled radio can power it down between packets. A weak-inversion NMOS pair with
N = 8 sets a PTAT current across R1, an OTA forces the V_BE of an npn13G2 across R2 for
an NTC current, and both currents are mirrored into R3, which is tapped at 0.6 V and
0.7 V by the static pin sel.

```
vdd ─┬──────────────────┬──────────────────────┬────────────────────┐
     │ ptat_gen         │ ntc_gen              │ sum_out            │
     │ MP1/MP2 + casc   │ OTA (5T), tail from  │ MP5 + casc (PTAT)  │
     │ MN1 x1, MN2 x8   │   a PTAT copy        │ MP6 + casc (NTC)   │
     │ MNX on MN1,      │ MP3 + casc -> R2     │ R3: 0.6 / 0.7 V    │──► vref
     │ MNC2 x6 on MN2   │ MP4 (simple) -> Q1   │ tap switch (sel)   │
     │ R1, pcas bias    │ Q1: 4 x npn13G2      │                    │
     │                  │ Cc on go, to vdd     │                    │
     └─ pg pcas ncas ng ┴─ go/gn, vbe, vr2 ────┴────────────────────┘
        startup: senses pg and V(R2); injects into ncas, ties gn to pg until both are live
        pwrdn:   en = 0 clamps pg, pcas, gn to vdd and ng, ncas to vss, and opens MN2's
                 branch (dc2) and MNB1's return (sb1)
```

MN1 carries a diode-connected cascode unit MNX, and MN2's cascode is six such units
with the same gate, so the pair's two drains follow one law and sit within a few
millivolts of each other at every corner. The pair units (8.5u/5.8u) keep MN1 near weak
inversion while its drain, which is also its gate, stays above 2 U_T at ff and 70 C.

## Results

Every figure below is from the schematic (kit models, junction areas from the devices and
estimated wire loads), not from an extracted layout. All come from the whole CI run,
`.ci/run` in a clean clone with an empty HOME and `/usr/bin` first on PATH, on revision
da07755, which ended SIGNOFF OPEN on `signoff/arete_ref.toml` with 14 of 15
specification items met (`model_error` open), both planted faults caught, and SIGNOFF
PASS on `signoff/arete_ref_crossed.toml`. That run took 17.3 minutes of wall time on
8 cores. Two figures per cell are the 0.6 V and 0.7 V taps. The last two columns are the
corners where transistors and passives are crossed: ss, 0 C, 1.08 V with res, cap and hbt
bcs, and ff, 70 C, 1.32 V with res, cap and hbt wcs.

| figure | tt | ss_cold | ff_hot | ss, passives bcs | ff, passives wcs | limit | bench |
|---|---|---|---|---|---|---|---|
| VREF error after wake (%) | -0.55 / -0.41 | -0.65 / -0.51 | 0.76 / 0.90 | -0.09 / 0.05 | 0.32 / 0.45 | -5 to 5 | wake |
| VREF error at tt over 0-70 C and 1.08-1.32 V (%) | -0.83 to -0.16 | | | | | -5 to 5 | wake |
| least VREF at mean - 3 sigma, 0.6 V tap, 100 samples (V) | 0.5830 | 0.5803 | 0.5873 | 0.5868 | 0.5831 | at least 0.57 | vref |
| greatest VREF at mean + 3 sigma, 0.6 V tap, 100 samples (V) | 0.6100 | 0.6097 | 0.6146 | 0.6118 | 0.6124 | at most 0.63 | vref |
| drift, box 0-70 C (ppm/C) | 35.2 / 35.3 | 82.4 / 82.4 | 74.5 / 74.2 | 11.3 / 11.3 | 80.2 / 79.8 | 150 | vref |
| wake from en (us) | 24.3 / 24.4 | 25.5 / 29.1 | 13.8 / 13.2 | 29.5 / 30.3 | 20.8 / 20.1 | 200 | wake |
| wake from en, worst of 30 mismatch samples, 0.6 V tap (us) | 27.4 | 43.7 | 15.9 | | | 200 (own) | wake |
| wake from the supply ramp (us) | 20.2 / 19.0 | 33.7 / 35.8 | 5.3 / 7.6 | | | 200 | ramp |
| restart after a 2 us supply drop, 0.6 V tap (us) | 19.8 | 38.2 | 6.2 | | | 200 (own) | restart |
| PSRR at 1 kHz (dB) | 43.9 / 42.6 | 44.9 / 43.6 | 37.7 / 36.5 | | | 30 | psrr |
| OTA loop phase margin (deg) | 71.4 | 74.1 | 68.9 | 74.8 | 67.0 | 45 | loop |
| supply current (uA) | 0.65 | | | | | 1.8 at tt | idd |
| power-down current (nA) | 0.49 | 0.07 | 6.1 | | | 10 at tt (own) | idd |
| start-up current when live (nA) | 1.18 | | | | | 5 at tt (own) | idd |
| line regulation 1.08-1.32 V, 0.6 V tap (%) | 0.24 | 0.20 | 0.53 | | | 1 (stretch) | vref |

The accuracy rows take the mean and 3 sigma of 100 samples at each corner, and the wake
row under mismatch takes the worst of 30 samples at each corner. The Python model and the
drawn PTAT core do not exist yet, so the model row is open and every figure that names
the extracted core is met on the schematic only. Supply and start-up current at the other
corners, and each block's shortest bench at twelve corners that cross process, supply,
temperature and passives, are in `doc/crossings.rst` (from `make crossings`, outside CI).

The blocks draw 0.65 uA at tt (idd bench). In a hand-run operating point at tt of the
same netlist, the PTAT core takes two branches of 95 nA and its pcas bias 42 nA, the NTC
generator two branches of 104 nA and an OTA of 6 nA, the output mirrors 199 nA and the
start-up 1.2 nA.

![VREF over temperature at tt](doc/vref_temperature.png)

![wake from enable at tt](doc/wake_enable.png)

The plots are drawn by `doc/plots.py` from the tt runs of `make plots` on revision f9ecd10.

## Commands

Run the reference at typical and print its main figures (VREF, drift, wake, supply
current, PSRR and phase margin):

    make typical

Run the tests (the measurement tests, then `signoff run` on every configuration in
`signoff/`):

    make test

Both commands first build a Python virtual environment in `build/venv` with the packages
of `requirements.txt` (numpy, scipy, pytest, matplotlib), because the system python3
refuses pip; every bench post runs from it. `.ci/run` installs the `python3-venv`
package where the venv module is missing and runs `make test`. `make plots` redraws the
plots, and `make crossings` runs the corners of `crossings/crossings.toml` once and
rewrites `doc/crossings_table.rst`.

## Sign-off

The project needs the `signoff` tool, which judges every bench against the
specification's limits at the corners tt, ss_cold and ff_hot. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in `signoff/pending` with its reason. `signoff/arete_ref_crossed.toml` holds drift, the accuracy
rows with 100 samples, wake at both taps and phase margin, at the specification's
limits, at the two corners where transistors and passives are crossed.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `arete_ref.sp` |
| `cells/rhigh_strings.py` | types out `rhigh_strings.sp`, the unit-segment strings of R1, R2 and R3 |
| `crossings/` | the configuration of the crossing corners, run outside CI, and the script that tables its run |
| `benches/` | ngspice decks, one a bench |
| `arete_ref/` | the measurements called after each bench (`build/venv/bin/python -m arete_ref.post BENCH`) |
| `tests/` | pytest tests of the measurements, on waveforms generated in `tests/cases/` |
| `signoff/` | the configuration, the crossed-corner configuration, the copy of the locked limits and the pending list |
| `doc/` | design review findings, design failures, crossing corners, plots and their script |
| `requirements.txt` | the Python packages that the project imports |
