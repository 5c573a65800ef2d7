# Drift at the hot end of fast_hot

## Failure

With the first whole-circuit netlist the drift at fast_hot was 33 ppm/C (box method, 1.2 V, schematic), against 12.5 ppm/C at tt and the 30 ppm/C target. VREF fell over the whole range and faster above 60 C, by 0.46 mV from 70 to 80 C against 0.11 mV from 40 to 50 C.

## Cause

Hand runs of the schematic at fast_hot (ff, bcs) and 1.2 V, with the blocks wired as in sbgr and VREF read at the end of an 80 us power-up at each temperature, separated the suspects named for the hot end.

| case | VREF at 27 C (V) | VREF at 85 C (V) | amplifier input error ta - tb at -40, 27, 85 C (uV) |
|---|---|---|---|
| netlist as landed | 0.597974 | 0.596062 | 129, 192, 313 |
| starter input fed from a copy of vref, so its three gates load no node of the core | 0.598232 | 0.596437 | 129, 192, 313 |
| amplifier mirror load 4/10 um (was 1.5/10 um) | 0.598881 | 0.598280 | 83, 116, 126 |
| amplifier mirror load 6/10 um | 0.599208 | 0.598832 | 64, 88, 79 |

The starter's gate leakage on vref costs 0.26 mV at 27 C and 0.38 mV at 85 C, so it adds only 0.11 mV to the fall. The open trim switch and the bipolars' substrate junctions leak in the direction that raises VREF. Most of the fall came from the amplifier's systematic input error, which grew by 184 uV from -40 to 85 C and reaches VREF about 11 times larger. Its source was the first stage's mirror load. The diode side (1.5/10 um at 0.15 uA) sat at a VSG of 0.44 to 0.48 V, while the output side had to sit at the VSG of the wide output device, 0.25 to 0.34 V, so the two mirror halves saw drain voltages 0.14 to 0.19 V apart, and the first stage's gain (about 1,100 cold, 600 hot) fell as the temperature rose.

## Fix

The mirror load is 4/10 um, which brings its VSG within about 0.1 V of the output device's and cuts the change of the input error over temperature from 184 to 43 uV. 6/10 um cut it further, but its gate capacitance cost 6 degrees of phase margin at fast_hot, against 3.7 degrees for 4/10 um (the phase margin is restored as described in loop_margins.md). The starter was left as it is. With the other changes of this revision (16:128 bipolars, R0 of 25 units, Cc of 60 by 60 um), the `.ci/run` of commit b255323 gave 6.8, 23.6 and 8.4 ppm/C at tt, slow_cold and fast_hot with the core extracted, so every corner is under the 30 ppm/C target.
