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
     │ MNC2 casc, R1    │ MP3 + casc -> R2     │ R3: 0.6 / 0.7 V    │──► vref
     │ pcas, ncas bias  │ MP4 (simple) -> Q1   │ tap switch (sel)   │
     │                  │ Q1: 4 x npn13G2      │                    │
     │                  │ Cc on go, to vdd     │                    │
     └─ pg pcas ncas ng ┴─ go/gn, vbe, vr2 ────┴────────────────────┘
        startup: senses pg and V(R2); injects into ng, ties gn to pg until both are live
        pwrdn:   en = 0 clamps pg, pcas, gn to vdd and ng, ncas, vref to vss
```

## Results

Every figure below is from the schematic (kit models, junction areas from the devices and
estimated wire loads), not from an extracted layout. All come from the whole CI run,
`.ci/run` in a clean clone of revision 007582c with an empty HOME, which ended SIGNOFF
OPEN with 14 of 15 specification items met, `model_error` open and the planted fault
caught. That run took 4.2 minutes of wall time. Whole runs on revision 65cee02 (same
circuit and benches) and on 3ead936 (the benches' nodesets moved into one file) gave the
same figures, in 11.5 minutes (while other simulations shared the cores) and 9 minutes.
Two figures per cell are the 0.6 V and 0.7 V taps.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| VREF error after wake (%) | 0.48 / 0.94 | -0.18 / 0.28 | 1.64 / 2.03 | -5 to 5 | wake |
| VREF error at tt over 0-70 C and 1.08-1.32 V (%) | 0.32 to 1.14 | | | -5 to 5 | wake |
| least VREF at mean - 3 sigma, greatest at mean + 3 sigma, 0.6 V tap, 100 samples (V) | 0.5871 / 0.6176 | 0.5833 / 0.6148 | 0.5925 / 0.6238 | 0.57 / 0.63 | vref |
| drift, box 0-70 C (ppm/C) | 8.4 / 6.7 | 21.8 / 22.3 | 21.3 / 28.1 | 150 | vref |
| wake from en (us) | 18.3 / 17.0 | 31.0 / 21.3 | 11.7 / 10.9 | 200 | wake |
| wake from en, worst of 30 mismatch samples, 0.6 V tap (us) | 20.3 | 33.8 | 12.8 | 200 (own) | wake |
| wake from the supply ramp (us) | 13.2 / 17.8 | 45.6 / 47.0 | 9.1 / 6.8 | 200 | ramp |
| restart after a 2 us supply drop, 0.6 V tap (us) | 27.1 | 31.3 | 5.8 | 200 (own) | restart |
| PSRR at 1 kHz (dB) | 41.8 / 40.5 | 42.5 / 41.1 | 41.5 / 40.4 | 30 | psrr |
| OTA loop phase margin (deg) | 67.8 | 72.2 | 65.5 | 45 | loop |
| supply current (uA) | 0.76 | 0.55 | 1.20 | 1.8 at tt | idd |
| power-down current (nA) | 4.0 | 0.39 | 51.5 | 10 at tt (own) | idd |
| start-up current when live (nA) | 4.2 | 2.3 | 12.2 | 5 at tt (own) | idd |
| line regulation 1.08-1.32 V, 0.6 V tap (%) | 0.32 | 0.30 | 0.39 | 1 (stretch) | vref |

The accuracy rows take the mean and 3 sigma of 100 samples at each corner, and the wake
row under mismatch takes the worst of 30 samples at each corner.
The power-down current at ff_hot (51.5 nA) and the start-up current at ff_hot (12.2 nA)
exceed the typical budgets, which bind at tt only, and both stand in `signoff/pending`.
The Python model and the drawn PTAT core do not exist yet, so the model row is open and
every figure that names the extracted core is met on the schematic only.

The blocks draw 0.76 uA at tt (idd bench, CI run). In a hand-run operating point at tt
of the same netlist, the PTAT core takes 202 nA
and its cascode bias 94 nA, the NTC generator two branches of 117 nA and an OTA of 10 nA,
the output mirrors 218 nA and the start-up 4 nA.

![VREF over temperature at tt](doc/vref_temperature.png)

![wake from enable at tt](doc/wake_enable.png)

The plots are drawn by `doc/plots.py` from the tt runs of `make plots`. On the 1.2 V and
1.32 V curves, the top of R3 steps by about 0.1 mV between 0 and 5 C while the mirror
drains and V(R2) move smoothly. The step stays with reltol = 1e-6, and its cause has not
been found yet.

## Commands

Run the reference at typical and print its main figures (VREF, drift, wake, supply
current, PSRR and phase margin):

    make typical

Run the tests (the measurement tests, then `signoff run` on every configuration in
`signoff/`):

    make test

`.ci/run` installs the Python packages (numpy, pytest) and runs `make test`. `make plots`
redraws the plots and needs matplotlib as well.

## Sign-off

The project needs the `signoff` tool, which judges every bench against the
specification's limits at the corners tt, ss_cold and ff_hot. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in `signoff/pending` with its reason.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `arete_ref.sp` |
| `cells/rhigh_strings.py` | types out `rhigh_strings.sp`, the unit-segment strings of R1, R2 and R3 |
| `benches/` | ngspice decks, one a bench |
| `arete_ref/` | the measurements called after each bench (`python3 -m arete_ref.post BENCH`) |
| `tests/` | pytest tests of the measurements, on waveforms generated in `tests/cases/` |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | design review findings, design failures, plots and their script |
