# delay_bias

The delay_bias block is a calibrated bias for a pair of time-mode delay units. A self-biased beta-multiplier sets a
core current of about 1.0 uA, a 5-bit PMOS array trims it into IREF (2.0 uA), and two sinks copied from the IBIAS
diode discharge the sampling capacitors of the two units. The block is not drawn yet; its specification is the
locked `signoff/delay_bias.limits.toml`, and every row of it stands on `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V +/- 10 %, ground |
| TRIM0 ... TRIM4 | input | current trim, TRIM4 is the MSB, 1 = VDD |
| PTRIM0 ... PTRIM3 | input | pair trim of unit 2 |
| IREF | output | trimmed reference, 2.0 uA sourced |
| IBIAS | input | distribution diode, tied to IREF in use |
| VC1, VC2 | input | control voltages, 2.0 to 3.0 V |
| SMP | input | high to track, low to hold |
| START1, START2 | input | high to discharge, see below |
| OUT1, OUT2 | output | rising edge after T(Vc) |

START is a level, not an edge. While START is low the unit is idle and its sink current is steered to VDD, so the
capacitor discharges only while START is high. You must hold START high until OUT has risen, and take it low before
SMP rises. SMP high or START low releases the pull-down that holds X at VSS after the crossing, so that it never
fights the sample switch.

## Current trim

The trim range must hold the resistor corners, the FET corners and the core's mismatch together. The core current
scales about as R^-1.65, so with R 15 % high it falls to about 0.78 of its typical value, and the mismatch of M1
and M2 adds a sigma near 4 %. The base count N_base is therefore 36 rather than 34, an even count so that the LSB
unit can sit on the array centre, and the code search is run at the high and the low resistor corner with each FET
corner. At tt_3v30 the searched code must lie within 15 +/- 4.

The trim array is the library's `bwarray_p5` cell, whose input diode has 24 units, so I_LSB is the core current
divided by 24 (41.7 nA at 1.0 uA). The input count must be even, like N_base, because 24 + 36 + 31 = 91 units leave
the centre cell to the LSB alone. With the core at 0.98 uA the nominal code is 2.0 uA / 40.8 nA - 36 = 13, inside
the window. By the same hand scaling, code 31 gives 2.13 uA with R 15 % high and code 0 gives 1.93 uA with R 15 %
low, so the input count of 24 rather than 25 moves the margin towards the high-resistance end, where it was
smaller. The array's own output is about 1.5 % above the hand relation with OUT at 1.5 V, because the input diode
runs at a lower drain-source voltage than the output units (see the binary array page).
