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

The doubled output sink with the 1/70 um resistor was kept at first. The crossing run on the drawn core then showed two faults with it. At ss transistors with bcs passives, 85 C and 1.32 V, the start from en at pins 0000 did not settle: VREF swung between 0.5 and 1.2 V with a period of about 30 us and was still swinging at 100 us. The stronger sink is biased from nbias, which follows the core current, so while the starter holds the output stage off it pulls the gate net down harder, the core overshoots further, and the following undershoot falls below the starter's release near 0.5 V, which starts the cycle again. At ff transistors with bcs passives, -40 C and 1.08 V the phase margin was 54.7 degrees, under the 55 degree limit. The output sink went back to 3.75/60 um and the compensation was moved instead. These runs were made with the core extracted, through scratch copies of the crossing configuration.

| amplifier | phase margin at fast_hot (deg) | at ff, bcs, -40 C, 1.08 V (deg) | rejection at slow_cold (dB) | en start at ss, bcs, 85 C, 1.32 V, pins 0000 | kept |
|---|---|---|---|---|---|
| output sink doubled, resistor 1/70 um, Cc 50 by 50 um | 61.3 | 54.7 | 44.6 | swings, 94.9 us to the last entry into the band | no |
| output sink 3.75/60 um, resistor 1/85 um, Cc 55 by 55 um | 59.7 | 58.9 | 44.5 | 17.8 us | no |
| output sink 3.75/60 um, resistor 1/85 um, Cc 60 by 60 um | 63.6 | 66.1 | 44.0 | 19.4 us | yes |

## Result

The amplifier keeps its 0.5 uA output sink and its 1/85 um nulling resistor, and Cc grows to 60 by 60 um, which moves the crossing at fast_hot from about 100 to 70 kHz. Both limits are met with margin at the three corners and at the crossings (doc/crossings.md). The 65 degree target is missed at fast_hot with the core extracted, and the 45 dB rejection target at slow_cold, because the lower crossing frequency leaves less loop gain at 10 kHz. A higher rejection at 10 kHz without a higher crossing frequency would need a lower supply coupling into the core, which was not tried. The figures at every corner are those of the sign-off run that the README names.

## Relaxation case after the wake-up change

The amplifier changed for the wake-up (doc/notes/wake_up.md): o1 is held on an output-stage replica during start-up, the tail follows nbias and nbias runs at 0.4 uA. The relaxation case and the low-margin crossing are now corners of signoff/sbgr_skew.toml. In the `.ci/run` of commit d008323 (core extracted, other blocks as schematics) they gave:

| corner | en start, pins 0000 | en start, pins 1111 | VREF peak from en | phase margin |
|---|---|---|---|---|
| ss, bcs, 85 C, 1.32 V | 17.2 us, 0.5612 V | 17.3 us, 0.6325 V | 4.3 % | 64.4 deg |
| ff, bcs, -40 C, 1.08 V | 12.1 us, 0.5617 V | 12.5 us, 0.6327 V | 1.0 % | 68.4 deg |

Neither swings, and both margins hold the 55 degree limit with room. A hand run of the loop testbench with the output sink shortened to 0.75/12 um, tried for a lighter nbias, gave 58.8 degrees at fast_hot against 63.8 degrees with the 3.75/60 um sink, so the long sink stays.
