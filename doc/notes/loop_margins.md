# Phase margin and supply rejection targets

The loop's targets are 65 degrees of phase margin and 45 dB of rejection at 10 kHz at every corner, above the 55 degree and 34 dB limits. The two pull against each other. The rejection at 10 kHz grows with the loop gain there, so with the crossing frequency, while the phase margin falls with it, because the phase drops fast above 200 kHz (the output pole at the gate net, the mirror pole of the first stage and the distributed capacitance of the resistor chains). The gain margin at slow_cold was watched as well, since a longer nulling resistor flattens the loop gain near 0 dB there.

## Attempts

Every run below is a hand run of the schematic through `signoff sim` on a scratch copy of the leaves, with the loop and psrr testbenches of this revision at tt, slow_cold and fast_hot. The first row is the netlist with the 16:128 bipolars and the 4/10 um mirror load, before any change for the margins.

| amplifier change | phase margin (deg) | gain margin (dB) | rejection at 10 kHz (dB) | kept |
|---|---|---|---|---|
| none | 67.2, 80.0, 60.1 | 13.2, 8.4, 11.4 | 46.5, 44.8, 46.0 | no |
| Cc 60 by 60 um (was 50 by 50 um) | -, 90.7, 66.9 | -, 9.2, 14.9 | -, 43.8, 45.1 | no |
| nulling resistor 1/110 um (was 1/85 um) | -, 88.0, 63.4 | - | -, 44.8, 46.0 | no |
| output sink 7.5/60 um (was 3.75/60 um) | -, 88.6, 68.5 | -, 6.3, 13.2 | -, 44.4, 45.9 | no |
| output sink doubled, resistor 1/110 um | 81.7, 94.3, 71.7 | -, 3.4, 13.5 | 46.2, 44.5, 45.9 | no |
| output sink doubled, resistor 1/110 um, tail 4/12 um and sinks 3.5/60 um | 78.4, 58.3, 66.8 | -, 1.3, 11.1 | 47.0, 45.0, 46.4 | no |
| output sink doubled, resistor 1/70 um | 72.4, 82.9, 66.5 | 13.0, 8.4, 12.6 | 46.2, 44.4, 45.9 | yes |
| output sink doubled, resistor 1/70 um, tail 4/12 um and sinks 3.5/60 um | 67.8, 78.2, 60.5 | - | 47.0, 45.0, 46.4 | no |

The corners are given in the order tt, slow_cold, fast_hot, and a dash marks a corner that was not run. Rejection was read from an ac analysis in every row. The psrr testbench now takes it from a transient instead, and the two agree within 0.01 dB (operating_point.md).

## Result

The amplifier keeps the doubled output sink (7.5/60 um, 1 uA, which raises the output pole) and a nulling resistor of 1/70 um (about 95 kOhm). This costs 0.5 uA of supply current. On the schematic every corner has at least 66.5 degrees and 8.4 dB of gain margin. With the core extracted the sign-off run gives lower phase margin at fast_hot (see the README), so the 65 degree target is missed there, and the 45 dB rejection target is missed at slow_cold in every attempt that kept its margins. Both limits are met with margin. A higher rejection at 10 kHz without a higher crossing frequency would need a lower supply coupling into the core, which was not tried.
