Crossing corners
================

The three locked corners move transistors and passives together. The corners below
also cross them, run each block's shortest bench once (vref and wake at both taps, ramp,
restart, psrr, loop and idd, no mismatch), and are kept out of CI. ``make crossings``
runs them from ``crossings/crossings.toml`` and rewrites the table, which names the
revision it was run on. The PTAT core is the netlist extracted from its layout, and
the other blocks are schematics with estimated wire loads.

The two passives-against-transistors corners are also rows of CI, with 100 mismatch
samples for the accuracy rows, in ``signoff/arete_ref_crossed.toml``.

.. include:: crossings_table.rst

The least and greatest VREF are taken over 0-70 C and 1.08-1.32 V on the 0.6 V tap,
and the error is that of the settled VREF after wake against its tap. Supply,
power-down and start-up currents bind at tt only and are printed here for the record.

Every corner meets every limit that the specification states for it. The drift is
largest at ss, 0 C, 1.08 V with wcs passives, where VREF falls by about 3.4 mV over 0-70
C, and at ff, 70 C, 1.32 V with wcs passives, where the 0.6 V tap bends up by about 2.4
mV between 50 and 70 C. PSRR is lowest at ff, 70 C with wcs passives, 34.6 dB at 1.08 V
and 34.8 dB at 1.32 V, and the slowest settling is the wake at ss, 0 C, 1.32 V (41.6 us
on the 0.7 V tap). The resistor corner alone still moves the least
VREF at tt by -1.0 % and +1.4 %, through V_BE's and the pair's dependence on the current
that the resistors set.

Before the changes of the design failures note "PTAT pair in moderate inversion", the
vref bench at the same corners on revision c36fc4e gave 172 and 256 ppm/C at the two
passives-against-transistors corners, 95 and 162 ppm/C with the resistor corner alone at
tt, and 0.5877 to 0.6214 V for VREF on the 0.6 V tap.
