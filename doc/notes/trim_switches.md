# Trim switches

sbgr_out holds the four NMOS switches that short the R2 trim segments of 8, 4, 2 and 1 units, and their drivers. Each switch is an sg13_hv_nmos of W = 160 um in 16 fingers of 10 um and L = 0.45 um, so the four switch gates take 288 um² in all. Each gate is driven by a NOR2 of its trim pin and the inverted en, so it swings to vdd when the pin is 0 and en is high, and every switch opens when en is low. The NOR2 gates and the en inverter use minimum thick-oxide devices (W = 0.3 um, L = 0.45 um), so each trim pin is loaded by one 0.3/0.45 um NMOS gate and one PMOS gate of that size. At ss, -40 C and 1.08 V a switch gate rises to 90 % in 0.2 us after its pin falls.

Every device is thick oxide because the lv devices leak too much at ff and 85 C (see below). A hand run of the schematic must load cornerMOShv.lib as well as cornerMOSlv.lib.

## Results

The figures come from schematic runs of the trim_switch testbench (op, with a 1 uA ideal source into an R2 chain of rppd units). ron is the sum of the four closed switches at pins 0000, each taken from the voltage across the switch and its current (chain current less the current of the segment it shorts). ratio_1000 is R2/125 at pins 1000 over R2/132 at pins 1111. The leakage is the worst open switch, which is the 8-unit switch at pins 1000 with the lower segments shorted and about 34 to 42 mV across it. The supply current is at pins 0000 with en high and en low.

| corner | temp (C) | vdd (V) | ron (Ohm) | ratio_1000 | leakage (nA) | idd en high (nA) | idd en low (nA) |
|---|---|---|---|---|---|---|---|
| tt, typ | 27 | 1.20 | 113.5 | 1.00014 | 0.0018 | 0.0002 | 0.0002 |
| mos_ss, wcs | -40 | 1.08 | 156.5 | 1.00018 | < 0.0001 | < 0.0001 | < 0.0001 |
| mos_ss, wcs | -40 | 1.32 | 84.6 | 1.00010 | < 0.0001 | < 0.0001 | < 0.0001 |
| mos_ss, wcs | 85 | 1.08 | 213.9 | 1.00024 | 0.022 | 0.0019 | 0.0023 |
| mos_ss, wcs | 85 | 1.32 | 131.3 | 1.00015 | 0.022 | 0.0021 | 0.0025 |
| mos_ff, bcs | -40 | 1.08 | 95.1 | 1.00014 | < 0.0001 | < 0.0001 | < 0.0001 |
| mos_ff, bcs | -40 | 1.32 | 62.2 | 1.00009 | < 0.0001 | < 0.0001 | < 0.0001 |
| mos_ff, bcs | 85 | 1.08 | 143.7 | 1.00019 | 0.44 | 0.066 | 0.053 |
| mos_ff, bcs | 85 | 1.32 | 99.7 | 1.00013 | 0.44 | 0.073 | 0.056 |

The limit on ron is 300 Ohm. The on-resistance of the thick-oxide switch rises with temperature, and its worst case is ss, 85 C and 1.08 V (214 Ohm) rather than -40 C. The open-switch leakage and the supply current must stay under 1 nA at ff and 85 C. The four switches are equal because equal widths give the least total gate area for a given series resistance.

## Thin-oxide switches

sg13_lv_nmos fails the leakage limit at any width that meets the on-resistance, as single-device op runs show. At ss, -40 C and 1.08 V it gives 67 Ohm for 10 um at L = 0.13 um. At ff, 85 C and 1.32 V the same device leaks 5.3 nA with its gate at 0 V and 30 mV across it. With the 34 to 42 mV of the 8-unit segment, the 1 nA limit then holds only below about 1.6 um, where one switch alone has 420 Ohm. A longer channel does not help, because the lv devices show a reverse short-channel effect (10 um at L = 0.5 um leaks 58 nA). lv logic gates fail the supply current as well, since a 0.3/0.13 um device leaks 0.5 nA (NMOS) and 1.6 nA (PMOS) at full drain bias.

The fix was to use thick-oxide devices throughout. sg13_hv_nmos at L = 0.45 um leaks 26 pA per 10 um under the same conditions and gives 627 Ohm per 10 um at ss, -40 C and 1.08 V (857 Ohm at 85 C), which the 160 um width brings to the figures above.
