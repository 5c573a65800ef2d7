# npn13G2 VBE against current and temperature

The npn13G2 card was fitted for VBE of about 0.65 V and above, while the core runs its units at 7 to 58 nA. One unit (Nx = 1, diode-connected, collector current forced) was swept before the resistor ratios were fixed. The run is a hand-run operating point of the schematic device, one unit at each corner's process, over three currents and three temperatures.

| corner | T (C) | VBE at 7 nA (V) | VBE at 58 nA (V) | VBE at 460 nA (V) | 58 nA against 7 nA (mV) |
|---|---|---|---|---|---|
| tt | -40 | 0.656 | 0.699 | 0.741 | 43.0 |
| tt | 27 | 0.534 | 0.590 | 0.645 | 56.0 |
| tt | 85 | 0.424 | 0.491 | 0.557 | 67.4 |
| wcs | -40 | 0.662 | 0.705 | 0.747 | 43.0 |
| wcs | 27 | 0.542 | 0.598 | 0.653 | 56.0 |
| wcs | 85 | 0.433 | 0.501 | 0.567 | 67.5 |
| bcs | -40 | 0.651 | 0.694 | 0.736 | 43.0 |
| bcs | 27 | 0.528 | 0.584 | 0.639 | 56.0 |
| bcs | 85 | 0.416 | 0.484 | 0.550 | 67.5 |

A current ratio of 8.29 (58 over 7 nA) gives NF VT ln 8.29 = 55.7 mV at 27 C with NF = 1.018, and the card gives 56.0 mV. At -40 C it gives 43.0 mV against 43.2 mV. At 85 C the card gives 67.4 mV against 66.4 mV, so the PTAT voltage grows about 1.5 % faster than ideal at the hot end. This small extra slope is taken up by R1/R0, which is set from the typical temperature sweep of the whole core and not from the ideal equation.

The highest VBE1 in the core is 0.705 V (wcs, -40 C, 58 nA a unit), which leaves 0.375 V for MP1 and MP2 at 1.08 V, more than the 0.2 V that the specification's 0.88 V would leave.
