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

RESULTS_TABLE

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
stands in `signoff/pending` with its reason.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `arete_ref.sp` |
| `cells/rhigh_strings.py` | types out `rhigh_strings.sp`, the unit-segment strings of R1, R2 and R3 |
| `crossings/` | the configuration of the crossing corners, run outside CI, and the script that tables its run |
| `benches/` | ngspice decks, one a bench |
| `arete_ref/` | the measurements called after each bench (`python3 -m arete_ref.post BENCH`) |
| `tests/` | pytest tests of the measurements, on waveforms generated in `tests/cases/` |
| `signoff/` | the configuration, the crossed-corner configuration, the copy of the locked limits and the pending list |
| `doc/` | design review findings, design failures, crossing corners, plots and their script |
| `requirements.txt` | the Python packages that the project imports |
