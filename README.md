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
     │ MNX on MN1,      │ MP3 + casc -> R2     ├── top ─────────────┤
     │ MNC2 x6 on MN2   │ MP4 (simple) -> Q1   │ trim_ladder        │
     │ R1, pcas bias    │ Q1: 4 x npn13G2      │ R3, 2 x 32 points  │──► vref
     │                  │ Cc on go, to vdd     │ mux (tap0-31), sel │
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

The PTAT core in every figure below is the netlist extracted from its drawn layout
(devices with their drawn junction areas and the wiring capacitance from Magic). The
other blocks are schematics with junction areas and estimated wire loads. signoff labels
such a mixed run "schematic". All figures come from the whole CI run, `.ci/run` in a
clean clone with an empty HOME and `/usr/bin` first on PATH, on revision ce7605a, which
ended SIGNOFF PASS on all four configurations: `signoff/arete_ref.toml` (36 of 36 items,
the four planted circuit faults caught), `signoff/arete_ref_crossed.toml` (17 of 17),
`signoff/ptat_gen.toml` (DRC, LVS, the core's own row and the planted layout fault) and
`signoff/trim_ctrl.toml` (8 of 8, the planted logic fault caught). That run took 33.2
minutes of wall time on 8 cores, over the 30 minutes that CI is planned for, because the
trim adds its 30-sample search at five corners and the larger R3 slows every simulation. Every row of the specification is judged at the reset code 16, where
both taps sit as they did untrimmed. Two figures per cell are the 0.6 V and 0.7 V taps.
The last two columns are the corners where transistors and passives are crossed: ss,
0 C, 1.08 V with res, cap and hbt bcs, and ff, 70 C, 1.32 V with res, cap and hbt wcs.

| figure | tt | ss_cold | ff_hot | ss, passives bcs | ff, passives wcs | limit | bench |
|---|---|---|---|---|---|---|---|
| VREF error after wake (%) | -0.55 / -0.41 | -0.65 / -0.51 | 0.76 / 0.89 | -0.09 / 0.05 | 0.30 / 0.43 | -5 to 5 | wake |
| VREF error at tt over 0-70 C and 1.08-1.32 V (%) | -0.84 to -0.16 | | | | | -5 to 5 | wake |
| least VREF at mean - 3 sigma, 0.6 V tap, 100 samples (V) | 0.5821 | 0.5796 | 0.5866 | 0.5860 | 0.5826 | at least 0.57 | vref |
| greatest VREF at mean + 3 sigma, 0.6 V tap, 100 samples (V) | 0.6116 | 0.6111 | 0.6165 | 0.6136 | 0.6143 | at most 0.63 | vref |
| drift, box 0-70 C (ppm/C) | 34.9 / 34.9 | 81.6 / 81.7 | 74.9 / 74.5 | 11.3 / 11.4 | 80.6 / 80.0 | 150 | vref |
| wake from en (us) | 30.8 / 33.7 | 51.0 / 53.3 | 21.1 / 22.8 | 37.2 / 37.8 | 34.6 / 37.4 | 200 | wake |
| wake from en, worst of 30 mismatch samples, 0.6 V tap (us) | 32.6 | 52.7 | 21.9 | | | 200 (own) | wake |
| wake from the supply ramp (us) | 31.0 / 33.4 | 54.1 / 56.0 | 19.7 / 21.2 | | | 200 | ramp |
| restart after a 2 us supply drop, 0.6 V tap (us) | 22.0 | 24.4 | 17.4 | | | 200 (own) | restart |
| PSRR at 1 kHz (dB) | 43.7 / 42.4 | 44.4 / 43.1 | 37.7 / 36.5 | | | 30 | psrr |
| OTA loop phase margin (deg) | 71.4 | 74.1 | 68.9 | 74.8 | 67.0 | 45 | loop |
| supply current (uA) | 0.65 | | | | | 1.8 at tt | idd |
| power-down current (nA) | 0.64 | 0.10 | 7.2 | | | 10 at tt (own) | idd |
| start-up current when live (nA) | 1.18 | | | | | 5 at tt (own) | idd |
| line regulation 1.08-1.32 V, 0.6 V tap (%) | 0.24 | 0.20 | 0.54 | | | 1 (stretch) | vref |
| model against transistors, worst over 0-70 C (%) | 0.048 / 0.050 | 0.036 / 0.037 | 0.075 / 0.078 | 0.035 / 0.036 | 0.163 / 0.150 | 1 | model |
| V(R1) of the extracted core alone (mV) | 59.0 | 53.3 | 69.5 | | | 45 to 80 (own) | core |
| LU.b, farthest N+ from a substrate tie (um) | 19.31 | | | | | 20 (own check) | make rules |

The trim rows are the project's own. Trimmed errors are the least and greatest VREF over
0-70 C and 1.08-1.32 V at the code that the search found at 27 C, against 0.6 or 0.7 V,
as mean - 3 sigma and mean + 3 sigma of 30 samples.

| trim figure | tt | ss_cold | ff_hot | ss, passives bcs | ff, passives wcs | limit (own) | bench |
|---|---|---|---|---|---|---|---|
| trimmed error, 0.6 V tap (%) | -0.80 / +0.43 | -0.82 / +0.57 | -0.67 / +0.68 | -0.50 / +0.38 | -0.83 / +0.82 | -1 to 1 | trim |
| trimmed error, 0.7 V tap (%) | -0.77 / +0.36 | -0.79 / +0.58 | -0.63 / +0.72 | -0.42 / +0.36 | -0.78 / +0.81 | -1 to 1 | trim |
| codes found, 0.6 / 0.7 V tap, 30 samples | 11-22 / 10-22 | 13-23 / 11-23 | 8-18 / 7-18 | 10-20 / 8-19 | 10-21 / 8-20 | 1 to 30, also at 3 sigma | trim |
| step, 0.6 / 0.7 V tap (%) | 0.2474 / 0.2117 least | 0.2475 / 0.2118 | 0.2471 / 0.2116 | 0.2474 / 0.2118 | 0.2471 / 0.2115 | 0.24 to 0.25 / 0.205 to 0.22 | trim_steps |
| settling of a 16-code step, 0.7 V tap, to 0.05 % (us) | 26.6 | 35.8 | 17.8 | | | 40 at ss_cold | trim_settle |
| off-switch leakage into a window's output (nA) | | | 0.0083 | | | 0.1 at ff_hot | mux_leak |
| trim_ctrl in d_cosim against the dc search, final code difference | 0 | | | | | 0 | mixed |

| trim logic figure (CI run on ce7605a) | value | limit (own) |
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
crossings` on revision fbc1d55 with the extracted core, outside CI, before the trim).

The blocks draw 0.65 uA at tt (idd bench). In a hand-run operating point at tt with the
extracted core (cells of revision fbc1d55, a scratch deck outside CI), the PTAT core
takes two branches of 94 nA and its pcas bias 42 nA, the NTC generator two branches of
104 nA and an OTA of 6 nA, and the output mirrors 199 nA. The start-up draws 1.2 nA
(idd bench).

![VREF over temperature at tt](doc/vref_temperature.png)

![wake from enable at each corner](doc/wake_enable.png)

The plots are drawn by `doc/plots.py` from the runs of `make plots` at tt, ss_cold and
ff_hot, with the extracted PTAT core, and each names its revision in a footer. They
predate the trim ladder and mux and were not redrawn since. The
datasheet (`doc/datasheet.rst`) shows them with the figures of the table above.

## Model

The Python model (`arete_ref/model.py`) sums the two currents into R3:

    VREF = s R3 (k_P V(R1) / R1 + k_N I_NTC),   I_NTC R2 = V_BE(k_4 I_NTC) + V_os

Here s is the tap's share of R3 at the code in force, read from the ladder deck (101
and 118 of 121.75 units at the reset code).
The model bench (`arete_ref/model_bench.py`, bench `model`) takes every parameter from
block decks at the corner, through signoff's header and netlist: the PTAT core alone
for V(R1) and I_PTAT over 0-70 C (so R1 = V(R1) / I_PTAT), Q1's four npn13G2 at 100 and
200 nA for V_BE(T) and its slope, the R2 and R3 strings for their values and the tap
share, the NTC generator on the core for the OTA offset V_os and MP4's current against
MP3's (k_4), and each output copy alone for the mirror ratios k_P and k_N. Only then is
the whole circuit simulated, and `err_pct` is the worst |model / transistors - 1| over
0-70 C at the corner's supply, one figure for each tap. The model's error terms are
printed as VREF shares: the pair's excess over U_T ln 8, the mirror ratios, the OTA
offset and MP4's copy into Q1.

| figure (CI run on ce7605a) | tt | ss_cold | ff_hot | ss, passives bcs | ff, passives wcs |
|---|---|---|---|---|---|
| model against transistors at the reset code, worst over 0-70 C (%) | 0.048 / 0.050 | 0.036 / 0.037 | 0.075 / 0.078 | 0.035 / 0.036 | 0.163 / 0.150 |
| the same at code 0 and code 31, 0.6 V tap (%) | 0.047 / 0.049 | 0.035 / 0.036 | 0.077 / 0.073 | | |
| box drift, model / transistors, 0.6 V tap (ppm/C) | 31.5 / 34.9 | 78.4 / 81.6 | 95.0 / 74.9 | | |
| pair's excess over U_T ln 8, share of VREF (%) | 4.21 | 3.48 | 6.33 | | |
| OTA offset (mV) and its share of VREF (%) | -4.8, -0.45 | -5.2, -0.48 | -4.5, -0.41 | | |
| MP4's copy into Q1, share of VREF (%) | 0.019 | 0.023 | 0.016 | | |
| optimum R2/R1 for least box drift (netlist 8.67) | 8.81 | 9.13 | 8.16 | | |
| VREF sigma from the rhigh units, 0.6 V tap (%) | 0.169 | 0.162 | 0.181 | | |

The limit of the model row is 1 % at every corner. At ff_hot the model's box drift is
95 against 75 ppm/C; the cause was not found. The mirror-ratio and MP4 terms are under
0.12 % everywhere.

The resistor-ratio budget takes the kit's local mismatch of rhigh (5 %um on the sheet
resistance, 0.01 um^1.5 on width and length) for one 1u x 20u unit: 1.14 % a unit. With
21, 182 and 101 independent units in R1, R2 and R3 below the 0.6 V tap, weighted by the
PTAT and NTC shares of the current, VREF's sigma from the resistors is 0.16 to 0.18 %.
The 100-sample accuracy rows spread about six times wider: (mean + 3 sigma of the
greatest VREF - mean - 3 sigma of the least) / 6 is 4.9 mV (0.82 %) at tt and 5.2 mV at
ss_cold, so the resistors are a small share and the pair, the mirrors, the OTA and Q1
carry the rest.

The output noise comes from .noise of the whole circuit at tt (`make noise`, bench
`noise`), with the hand estimate of `arete_ref/noise.py` beside it:

| figure at tt (`make noise` on ebca3a4) | .noise, 0.6 / 0.7 V tap | estimate, 0.6 / 0.7 V tap |
|---|---|---|
| output noise density at 1 kHz (nV/sqrt(Hz)) | 1953 / 2279 | 2406 / 2808 |
| rms noise, 0.1 to 10 Hz (uV) | 80.6 / 94.2 | 127 / 149 |
| rms noise, 10 Hz to 100 kHz (uV) | 344 / 387 | 399 / 446 |

The PMOS mirrors make most of it. In a per-device summary of .noise at tt on the same
cells (one run of a scratch deck outside the project), MP1/MP2/MP5 and MP3/MP4/MP6 gave 78 %
of the output noise power at 1 kHz and 87 % at 1 Hz, nearly all flicker at 1 Hz. The
rhigh strings do make noise: R1, R3 and R2 gave 6.7, 1.3 and 0.8 % at 1 kHz, each within
5 % of its 4kT/R. The estimate takes the mirrors' flicker from the kit's PSP
coefficients in the weak-inversion limit, which reads 1.65 times too high in amplitude
for mirrors in moderate inversion, hence its 58 % excess from 0.1 to 10 Hz.

## Layout of the PTAT core

The PTAT core (`ptat_gen`) is drawn by `layout/ptat_gen.py` from the kit's device cells
(nmos, pmos, rhigh, ptap1 and ntap1 of SG13_dev) and is rebuilt from source by `make
layout` into `build/layout/ptat_gen.gds`. Every configuration simulates its extracted
netlist in place of the schematic. The other blocks are simulated as schematics.

| group | arrangement |
|---|---|
| MN1, MN2 (8.5u/5.8u) | 3 x 3 common centroid with MN1 in the middle, one orientation, a ring of 16 dummy units |
| MNX, MNC2 (4.25u/2.9u) | one row, MNX between three MNC2 units on each side, a dummy at each end |
| MP1, MP2 (2 x 4u/8u stacks) | two rows crossed (D MP1a MP2a D over D MP2b MP1b D) |
| MPC1, MPC2 (4u/2u) | the row above the mirror, a dummy at each end |
| R1 (21 rhigh units, 1u x 20u) | side by side at one orientation, a dummy unit shorted to vss at each end |
| MNB1, MPB1 | beside the cascodes and above the mirror, without matching |

Each device row has a routing channel below it. Sources and drains drop to Metal2 tracks
in the channel below, gates rise to the channel above, and the tracks of one net meet on
a vertical Metal3 bus to the right. Substrate and well ties end every row. Ports are
labelled on Metal1 in the top cell.

![drawn PTAT core](doc/ptat_gen_layout.png)

`signoff/ptat_gen.toml` (kind analog) holds the drawn cell to zero DRC errors in the
kit's deck and an LVS match, and checks V(R1) of the extracted core alone at tt,
ss_cold and ff_hot. `make rules` runs the project's own check (`arete_ref/kit_rules.py`)
of two kit rules on the built GDS: every N+ active outside an NWell lies within 20 um of
a substrate tie (LU.b), and the space beside wide lines on Metal1 to Metal5 and
TopMetal2 (M1.e/f, Mn.e/f, TM2.bR). The plot is drawn by `layout/png.py` and framed by
`doc/plots.py` under `make plots`.

## Trim

R3 is one ladder of 358 rhigh units with a window of 32 trim points at each tap, a
quarter unit (four units in parallel) apart. The leaf `trim_ladder` holds the ladder, a
one-hot mux of transmission gates driven by the select pins tap0 to tap31, and the tap
switch. At the reset code 16 both taps sit where the untrimmed design had them. The
datasheet gives the code table, the steps and ranges, and the timing of a search and a
restore. The trim bench (`arete_ref/trim_bench.py`) reads every trim point from one
operating point at 27 C, runs the Python search against the controller's target, sets
the code found through the mux and sweeps 0-70 C at both supply ends, at every corner
and mismatch sample. The same file runs `trim_ctrl` in ngspice through d_cosim (bench
`mixed`).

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

Run the tests (the measurement and layout-rule tests, the drawing of the PTAT core and
its own rule check, then `signoff run` on every configuration in `signoff/`):

    make test

Both commands first build a Python virtual environment in `build/venv` with the packages
of `requirements.txt` (numpy, scipy, pytest, matplotlib, klayout), because the system python3
refuses pip; every bench post runs from it. `.ci/run` installs the `python3-venv`
package where the venv module is missing and runs `make test`. `make plots` redraws the
plots of the datasheet, `make noise` runs .noise at tt beside the hand estimate, and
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
passives are crossed. `signoff/ptat_gen.toml` holds the drawn PTAT core to DRC, LVS and
its own row. `signoff/trim_ctrl.toml` holds the trim logic to its testbench, its reset test and the
flow's violations and slack. Its limits are its own, because no locked limits file names
the trim logic yet. `signoff/pending` also lists an item that is open for another reason, a planted fault
that no row catches.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `arete_ref.sp` |
| `cells/rhigh_strings.py` | types out `rhigh_strings.sp`, the unit-segment strings of R1 and R2 and the trim ladder of R3 |
| `cells/trim_mux.py` | types out `trim_mux.sp`, the one-hot mux of the trim points, and the benches' select sources `benches/trim_code.sp` and `benches/trim_step_code.sp` |
| `crossings/` | the configuration of the crossing corners, run outside CI, and the script that tables its run |
| `benches/` | ngspice decks, one a bench |
| `layout/` | the script that draws the PTAT core, and the one that plots it |
| `rtl/` | the trim logic in SystemVerilog |
| `flow/` | the script, configuration, SDC and step scripts that take the trim logic through the OpenROAD flow |
| `arete_ref/` | the measurements called after each bench (`build/venv/bin/python -m arete_ref.post BENCH`), the model and its bench, the noise estimate, the table of `make typical`, the own layout-rule check, the trim model and the logic and flow benches |
| `tests/` | pytest tests of the measurements, the layout-rule check and the trim model, on waveforms, GDS cells and trim tables generated in `tests/cases/`, the trim logic's testbenches in `tests/rtl/`, and the planted faults |
| `signoff/` | the configuration, the crossed-corner configuration, the drawn core's configuration, the trim logic's configuration, the copy of the locked limits and the pending list |
| `doc/` | the datasheet, design review findings, design failures, crossing corners, plots and their script |
| `requirements.txt` | the Python packages that the project imports |
