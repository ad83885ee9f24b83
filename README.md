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

All figures are from the schematic (kit models, junction areas from the devices and
estimated wire loads), not from an extracted layout, and come from
`signoff sim signoff/arete_ref.toml BENCH --corner CORNER --samples 0` on this
revision unless the row says otherwise. The whole CI run (`.ci/run`) repeats them and
prints its own table.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| VREF error, 0.6 V tap, after wake (%) | RESULT | RESULT | RESULT | -5 to 5 | wake |
| VREF error, 0.7 V tap, after wake (%) | RESULT | RESULT | RESULT | -5 to 5 | wake |
| drift, box 0-70 C, 0.6 / 0.7 V tap (ppm/C) | RESULT | RESULT | RESULT | 150 | vref |
| wake from en, 0.6 / 0.7 V tap (us) | RESULT | RESULT | RESULT | 200 | wake |
| wake from the supply ramp, 0.6 / 0.7 V tap (us) | RESULT | RESULT | RESULT | 200 | ramp |
| restart after a 2 us supply drop (us) | RESULT | RESULT | RESULT | 200 | restart |
| PSRR at 1 kHz, 0.6 / 0.7 V tap (dB) | RESULT | RESULT | RESULT | 30 | psrr |
| OTA loop phase margin (deg) | RESULT | RESULT | RESULT | 45 | loop |
| supply current (uA) | RESULT | RESULT | RESULT | 1.8 at tt | idd |
| power-down current (nA) | RESULT | RESULT | RESULT | 10 at tt | idd |
| line regulation 1.08-1.32 V (%) | RESULT | RESULT | RESULT | 1 (stretch) | vref |

The accuracy rows (100 mismatch samples, mean and 3 sigma) and start-up under mismatch
(30 samples) are run only by the whole CI run. Their status, with every other open item,
is in `signoff/pending`, which CI prints. The Python model and the drawn PTAT core do not
exist yet, so the model row and every figure that names the extracted core are open.

The blocks draw about 0.76 uA at tt. The PTAT core takes about 200 nA with 40 nA of
cascode bias, the NTC generator two branches of about 120 nA and an OTA of about 10 nA,
and the output mirrors about 220 nA.

## Commands

Run the reference at typical and print its main figures (VREF, drift, wake, supply
current, PSRR and phase margin):

    make typical

Run the tests (the measurement tests, then `signoff run` on every configuration in
`signoff/`):

    make test

`.ci/run` installs the Python packages (numpy, pytest) and runs `make test`.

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
