# Wake-up

Every wake-up of the first design drove VREF towards the supply and IBIAS to five to seven times its value: 1.211 V and 5.35 uA at fast_hot, 85 C, pins 1111 from the 10 us ramp, and 1.027 V and 7.23 uA at slow_cold, -40 C, pins 0000. The reference settled inside the start-up limit, so no row saw it.

## Cause

While the starter injected, o1 was held at vdd, so the output device was off. After the release o1 had to slew down through Cc before the output device could lift the gate net, and meanwhile the output sink, biased from the core current through nbias, kept pulling the gate net down. The core current and nbias grew together until o1 arrived. The old starter also sensed vref, which lags the core current by R2 times its load (about 1.3 us), so it released late, with the current already past its final value.

Three further effects showed up once o1 was held near its running level instead:

| effect | seen as |
|---|---|
| nbias charges its 540 um2 of sink gates from the core current, about 10 us at ss and -40 C, while the tail followed the gate net at once | the folded stage had a strong tail and weak sinks after release, pulled o1 down and let the core current decay into the degenerate state at -40 C |
| cc's charging current flows through the hold replica while the injector pulls the gate net down | the output device fought the injector, and the core current dropped by up to a third when the injector stopped |
| vb carries the 128 Q2 units and lags va | the first stage sees a large error right after the release, in either direction |

## Fix

| block | change |
|---|---|
| sbgr_amp | o1 is held on a full-size replica of the output stage (xmhr, xmhn) while holdb is low, so the output device carries the sink's current at the release; the replica draws nothing once released |
| sbgr_amp | the tail is mirrored from nbias (xmnt, xmpt), so the first stage stays balanced while nbias charges |
| sbgr_amp | nbias runs at 0.4 uA (xmpb1 2.4/12 um, xmnb 3/60 um) so it charges twice as fast |
| sbgr_start | a fast replica of a core source into 0.90 MOhm of rppd senses the core current within tens of ns while injecting |
| sbgr_start | the injection is the share of a low-gain pair (fast replica against the reference), so it fades before the comparator trips |
| sbgr_start | holdb follows the release about 1 us later, so vb catches up before the amplifier acts |

## Attempts

Hand runs of the start-up and en-start decks with signoff's extraction of the core and schematics of the other blocks. The corner is named, with the temperature and pins where they differ from the corner's own.

| change | VREF peak | IBIAS peak | start | kept |
|---|---|---|---|---|
| none (first design) | 91.6 % at fast_hot, pins 1111 | 7.23 uA at slow_cold, pins 0000 | 10.8 to 17.6 us | no |
| o1 left free during start | stuck at 0.10 V at slow_cold, -40 C | | never | no |
| o1 on a tenth-scale replica, old starter on vref | 0.8 % at fast_hot | 2.33 uA | stuck at 0.39 V at slow_cold, -40 C | no |
| tenth-scale replica, old inverter on an ideal 1.2 MOhm replica | 0.1 to 1.0 % | 1.27 to 1.85 uA | 19 to 27 us, with repeated re-arms | no |
| as above, injector 0.15/24 um | 0.2 to 1.3 % | 0.95 to 1.37 uA | 14 to 40 us, with repeated re-arms | no |
| comparator with a 4.5 MOhm replica only, latched by its reference | 80 % at fast_hot en start | 4.06 uA | 15 us | no |
| fast replica added, proportional injector, hold delayed 3 us | 18 % at fast_hot en start | 1.52 uA | 13 us | no |
| fast replica scaled to release near 0.8 of the running current | 0.5 to 2.8 %, 12.0 % at slow_cold, -40 C | 0.97 to 1.32 uA | 11 to 28 us, 47 us after a collapse and restart at slow_cold, -40 C | no |
| tail of the first stage mirrored from nbias | 0.8 to 4.1 % | 1.19 uA | 10 to 80 us at slow_cold, -40 C | no |
| as above, output sink shortened to 0.75/12 um for a lighter nbias | 0.1 to 5.7 % (55 runs) | up to 1.45 uA | up to 34 us | no, phase margin at fast_hot fell to 58.8 deg |
| output sink back at 3.75/60 um, release window centred | 0.3 to 4.6 % (55 runs) | 0.96 to 1.34 uA | 11.9 to 27.4 us | yes |

The last two rows each ran 55 decks: the three sign-off corners at -40 and 85 C with pins 0000 and 1111 on both decks, the five corners of signoff/sbgr_skew.toml with pins 0000, 1000 and 1111 from the ramp and 0000 and 1111 from en, and pins 1000 from the ramp at the sign-off corners. At slow_cold and -40 C the starter still re-arms once after its first release before the loop holds. The sign-off figures are in the README.

## Numerical note

With the new starter the bipolars' thermal nodes stalled the default charge tolerance at near-zero current in psrr at slow_cold and start_window at fast_hot ("timestep too small"). chgtol=1e-16 in the simulator options of every configuration carries them through. abstol=1e-14 as well did the same but doubled the drift testbench's time, and the model testbench's source sweep then failed its operating point.
