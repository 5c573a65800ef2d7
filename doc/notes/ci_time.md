# Time of the verification

`.ci/run` builds the netlists and the drawn core, runs the tests and then the three sign-off configurations side by side. Nearly all of its time is spent in ngspice, and most of that in the power-ups of the whole circuit, because the starter's comparator switches many times while the supply ramps and again at its release. A power-up of the extracted reference costs 7,000 to 8,000 Newton iterations at about 3.4 ms each, whatever the time step, while a settled transient costs about two iterations a step.

## Before

The clean-clone CI run of 636dd27 took 83.8 minutes on 8 cores. The wall time of its testbench runs, read from the run folders (deck to newest file, with the three configurations sharing the cores):

| configuration | bench | runs | seconds | longest run |
|---|---|---|---|---|
| sbgr | drift | 33 | 17,300 | 780 |
| sbgr | startup | 48 | 4,400 | 120 |
| sbgr | op | 33 | 3,700 | 155 |
| sbgr_skew | startup | 15 | 2,600 | 211 |
| sbgr_skew | loop | 5 | 1,540 | 357 |
| sbgr_skew | en_start | 10 | 1,350 | 164 |
| sbgr | line | 6 | 1,350 | 255 |
| sbgr | start_offset | 12 | 1,040 | 115 |
| sbgr | en_start | 12 | 940 | 105 |
| sbgr | start_window, loop, psrr, trim, psrr_sweep | 20 | 2,070 | 376 |
| sbgr_core | op | 3 | 390 | 155 |

The drift testbench powered the reference up at each of 14 temperatures, over 3 corners and 30 samples, and its sample 20 stopped at 0 C with no figure. The trim testbench powered up once for each of 16 codes and ran alone for 6 minutes at the end, with seven cores idle.

## Changes

| testbench | before | after |
|---|---|---|
| drift | a 60 us power-up at 50 ns steps at each temperature | Newton's point confirmed by 40 us at up to 1 us steps, with a power-up only where that point does not end in the running state (doc/notes/drift_testbench.md) |
| model | power-ups for its 7 temperatures, 2 supplies and 3 codes | the same settled points as drift, and 100 ns steps in its start-up |
| op | a 200 us power-up at 50 ns steps | Newton's point confirmed by 40 us, with the supply current averaged over its last 20 us, and a power-up only where that point does not end in the running state, as in drift |
| line, pd | forced 50 ns (100 ns for pd) steps throughout | steps of up to 1 us once settled |
| startup, en_start | forced 20 ns steps | steps of up to 100 ns |
| start_offset | forced 200 ns steps over its 1.3 ms | steps of up to 1 us |
| loop | three periods a tone at 40 ns steps, tones from 100 us | two periods a tone at 50 ns steps, tones from 50 us (doc/notes/tone_benches.md) |
| psrr | 50 ns steps | 0.25 us steps |
| psrr_sweep | high tones from 60 us | high tones from 40 us with settling set by the loop |
| trim | 16 power-ups | one power-up, the code stepped every 22 us (doc/notes/trim_transfer.md) |

Two candidates were tried and not kept. The release-window testbench with steps of up to 1 us stopped with a timestep too small on a core npn at 22 us at ss and at ff with bcs passives, 85 C, in the skew configuration, so it keeps its forced 100 ns steps. The op testbench at tt without the configuration's chgtol=1e-16 aborted early with VREF at 0.33 V, so the tightened charge tolerance stays in every configuration's options, and the tightened current tolerance (abstol=1e-14) stays in the start-up testbenches and every power-up of the drift and model testbenches, which the stops of mismatch samples 5 and 20 showed to need it.

Two faults were aimed at shorter runs. With the injector open the starter never lets go, so its comparator switches for the whole of each en start, and the 12 en-start runs of en_start_final took 1,105 s in a rehearsal of CI. The fault now fails start_inject, a row of the release-window testbench on the injector's current at -40 C and 1.08 V, which those runs at the three corners already make. The fault of the model's temperature input fails model_ibias_typical, the same figure and limit as model_ibias at tt alone, so it reruns one model testbench instead of three. The two faults of R0 rerun the op testbench at tt and the model testbench at tt, and the fault of the trim register reruns its logic testbench, as before.
