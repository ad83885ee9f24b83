Crossing corners
================

The three locked corners move transistors and passives together. The corners below
also cross them, run each block's shortest bench once (vref and wake at both taps, ramp,
restart, psrr, loop and idd, no mismatch), and are kept out of CI. ``make crossings``
runs them from ``crossings/crossings.toml`` and rewrites the table, which names the
revision it was run on. Every block is the netlist extracted from its own layout, and
the blocks are joined without the macro's wiring, which lowers PSRR (datasheet, PSRR of
the drawn macro).

The two passives-against-transistors corners are also rows of CI, with 100 mismatch
samples for the accuracy rows, in ``signoff/arete_ref_crossed.toml``.

.. include:: crossings_table.rst

The least and greatest VREF are taken over 0-70 C and 1.08-1.32 V on the 0.6 V tap,
and the error is that of the settled VREF after wake against its tap. Supply,
power-down and start-up currents bind at tt only and are printed here for the record.

Every corner meets every limit that the specification states for it. The drift is
largest with the resistor corner alone at tt, 75.8 ppm/C with wcs resistors, and at
ss, 0 C (51.7 ppm/C at 1.08 V). At ff, 70 C with wcs passives it is 40.2 ppm/C at
1.32 V and 45.5 ppm/C at 1.08 V. PSRR is lowest at ss, 0 C, 41.8 dB at 1.08 V, and
43.0 to 43.1 dB at ff, 70 C with wcs passives, where it was 34.1 to 34.3 dB with one
NMOS cascode on MN2. The slowest settling is the ramp at ss, 0 C (58.8 us) and the wake
there (52.4 us on the 0.6 V tap). The resistor corner alone moves the least VREF at tt
to -1.85 % and the greatest to +1.0 % of the 0.6 V tap, through V_BE's and the pair's
dependence on the current that the resistors set; untrimmed, the 0.6 V tap sits 0.5 %
low at tt since it moved to 102.25 units, and the trim takes both out.

Before the changes of the design failures note "PTAT pair in moderate inversion", the
vref bench at the same corners on revision c36fc4e gave 172 and 256 ppm/C at the two
passives-against-transistors corners, 95 and 162 ppm/C with the resistor corner alone at
tt, and 0.5877 to 0.6214 V for VREF on the 0.6 V tap.
