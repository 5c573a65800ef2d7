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

## After

The `.ci/run` of commit 55c9339, on a clean clone beside a read-only copy of shared with an empty HOME, ended with every configuration at SIGNOFF PASS in 2,104 s (35.1 minutes) on 8 cores. A run of 636dd27's signoff/sbgr.toml at the lowest priority shared the machine during it. The configurations ran side by side: signoff/sbgr.toml took 2,002 s (1,823 s of rows and 178 s of faults), signoff/sbgr_skew.toml 640 s and signoff/sbgr_core.toml 296 s. The wall time of its testbench runs, read from the run folders as before:

| configuration | bench | runs | seconds | longest run |
|---|---|---|---|---|
| sbgr | drift | 33 | 5,063 | 735 |
| sbgr | startup | 48 | 3,093 | 120 |
| sbgr_skew | startup | 15 | 1,665 | 170 |
| sbgr_skew | en_start | 10 | 1,267 | 161 |
| sbgr | op | 33 | 972 | 260 |
| sbgr_skew | loop | 5 | 944 | 209 |
| sbgr | en_start | 12 | 782 | 95 |
| sbgr | start_window | 12 | 718 | 78 |
| sbgr | loop | 3 | 699 | 259 |
| sbgr | model | 3 | 656 | 327 |
| sbgr | line | 6 | 646 | 144 |
| sbgr_skew | start_window | 5 | 618 | 144 |
| sbgr | start_offset | 12 | 509 | 75 |
| sbgr | psrr | 3 | 349 | 135 |
| sbgr_core | op | 3 | 298 | 272 |
| sbgr | psrr_sweep | 1 | 131 | 131 |
| sbgr | flow | 1 | 99 | 99 |
| sbgr | trim | 1 | 79 | 79 |
| sbgr | pd | 3 | 8 | 3 |
| sbgr | trim_switch | 12 | 5 | 1 |
| sbgr_core | rules | 1 | 3 | 3 |
| sbgr_core | centroids | 1 | 1 | 1 |
| sbgr | logic | 1 | 0 | 0 |
| all | | 224 | 18,606 | |

The CPU seconds come from the shell's `times` in .ci/run, which counts the user and system time of every process that signoff started and waited for, ngspice, Magic, KLayout and OpenROAD among them:

| part | CPU seconds |
|---|---|
| signoff/sbgr.toml | 11,740 |
| signoff/sbgr_skew.toml | 2,257 |
| signoff/sbgr_core.toml | 178 |
| the whole of .ci/run, the tests and the drawn core included | 14,372 |

Running three configurations at once does not cost CPU time by itself. One power-up of 40 us took 38.4 s of CPU alone, 36.7 s as one of eight at once and 38.6 s as one of 24 at once (tt, core extracted). The configurations therefore stay side by side, so the two short ones fill the cores during the first 11 minutes of the long one.

The three costliest testbenches were drift (17,300 s), the start-up from the ramp in signoff/sbgr.toml (4,400 s) and op (3,700 s) before, and drift (5,063 s), the start-up in signoff/sbgr.toml (3,093 s) and the start-up in signoff/sbgr_skew.toml (1,665 s) after. Sample 20 of drift_mismatch gave 5.74 ppm/C, and the row gave 4.96 to 69.17 ppm/C over all 30 samples.

The `.ci/run` of commit e391508, which shares every deck, circuit and configuration row with 55c9339 and differs only in how the command testbenches exit on a failure, ran on a clean clone with an empty HOME on an otherwise idle machine. Every configuration ended SIGNOFF PASS with a values.csv equal to that of 55c9339 line for line, in 1,939 s (32.3 minutes): signoff/sbgr.toml 1,839 s (1,658 s of rows, 179 s of faults), signoff/sbgr_skew.toml 614 s and signoff/sbgr_core.toml 255 s. Its CPU seconds were 10,990 for signoff/sbgr.toml, 2,149 for signoff/sbgr_skew.toml, 155 for signoff/sbgr_core.toml and 13,498 for the whole run. The wall time of its testbench runs:

| configuration | bench | runs | seconds | longest run |
|---|---|---|---|---|
| sbgr | drift | 33 | 4,735 | 646 |
| sbgr | startup | 48 | 2,791 | 143 |
| sbgr_skew | startup | 15 | 1,660 | 155 |
| sbgr_skew | en_start | 10 | 1,046 | 131 |
| sbgr_skew | loop | 5 | 944 | 229 |
| sbgr | op | 33 | 903 | 233 |
| sbgr | loop | 3 | 712 | 261 |
| sbgr | en_start | 12 | 655 | 72 |
| sbgr | model | 3 | 615 | 294 |
| sbgr | start_window | 12 | 584 | 71 |
| sbgr_skew | start_window | 5 | 578 | 127 |
| sbgr | line | 6 | 559 | 117 |
| sbgr | start_offset | 12 | 452 | 74 |
| sbgr | psrr | 3 | 346 | 149 |
| sbgr_core | op | 3 | 255 | 236 |
| sbgr | flow | 1 | 105 | 105 |
| sbgr | psrr_sweep | 1 | 101 | 101 |
| sbgr | trim | 1 | 62 | 62 |
| sbgr | pd | 3 | 6 | 2 |
| sbgr | trim_switch | 12 | 5 | 1 |
| sbgr_core | rules | 1 | 3 | 3 |
| sbgr_core | centroids | 1 | 2 | 2 |
| sbgr | logic | 1 | 0 | 0 |
| all | | 224 | 17,117 | |

## Figures before and after

Every row, corner, mismatch sample and fault of 636dd27 is in the same configuration, and two rows were added (start_inject, model_ibias_typical). The figures of each run of 55c9339's CI run were set against a run of 636dd27's signoff/sbgr.toml on this machine (`signoff run --only spec`, core extracted). That run's drift testbench took more than its time limit at 14 of its 33 runs, with the machine loaded, so drift is compared at 19 runs. Its start-up testbench reached 33 of 48 runs and its start_offset testbench 10 of 12, and its pd, start_window, trim, psrr_sweep and trim_switch runs and the skew and core configurations were not reached, so those are compared from the runs named in doc/notes/tone_benches.md and doc/notes/trim_transfer.md or not at all, as the table says.

| testbench | runs compared | largest change |
|---|---|---|
| op | 33 | VREF 1 uV, IBIAS 0.00001 uA, supply current 0.00001 uA |
| line | 6 | 0.001 mV |
| psrr | 3 | 0.008 dB |
| loop | 3 here and 8 in doc/notes/tone_benches.md | at most 0.0035 deg and 0.012 kHz |
| startup | 33 | time 0.086 us, VREF peak 0.009 %, IBIAS peak 0.0016 uA, final VREF 0 |
| en_start | 12 | time 0.034 us, VREF peak 0.010 %, IBIAS peak 0.002 uA, final VREF 1 uV |
| start_offset | 10 | final VREF 0, time 0.058 us, VREF peak 0.045 % |
| model | 3 | agreement 0, IBIAS difference 0.001 %, trim error 0.002 mV |
| drift | 19 | 0.19 ppm/C (sample 5), 0.11 ppm/C at slow_cold, at most 0.054 ppm/C elsewhere |
| trim, psrr_sweep | 1 each, in their notes | 2 uV of VREF at a code, 0.0007 dB |
| start_window, pd, trim_switch | not compared | the same decks, except pd's step limit |

The largest change of a figure is the drift of mismatch sample 5, 17.58 ppm/C before and 17.39 ppm/C after. It and the 0.11 ppm/C at slow_cold come from the old testbench's 60 us power-up, which was 14 uV and 8 uV short of the settled VREF at -40 and 85 C there (doc/notes/drift_testbench.md). Every other drift figure compared moved by less than 0.1 ppm/C.

## Not reached

The run on the idle machine took 32.3 minutes and 13,498 CPU seconds, against 30 minutes (target 25) and 12,000 s. Nearly all of the rest is power-ups: about 8,000 Newton iterations each, whatever the step limit, because the starter's comparator switches many times during the ramp and at its release. The start-up, en-start, release-window, start_offset and loop testbenches and every fallback of drift, op and model pay it, about 170 times in a run. A starter whose decisions are final, with hysteresis, removes that switching, and the time of CI is to be measured again once it is built.

The `.ci/run` of 6e30932, on a clean clone with an empty HOME on an otherwise idle machine, with the same circuits, testbenches and rows as e391508, ended with every configuration at SIGNOFF PASS in 3,389 s and 23,062 CPU seconds (signoff/sbgr.toml 3,223 s, signoff/sbgr_skew.toml 942 s, signoff/sbgr_core.toml 393 s; drift 7,898 s of testbench wall time against 4,735 s). The `.ci/run` of b6cae3f, which changed documents alone, in the same way took 2,450 s and 17,173 CPU seconds (2,335, 852 and 372 s; drift 5,915 s). The cause of this spread, up to 1.7 times the CPU time for the same work, was not found.
