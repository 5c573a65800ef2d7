# Time steps of the tone testbenches

The loop, psrr and psrr_sweep testbenches fit tones in transients at a forced time step (see Operating points of the whole reference, section Loop gain and rejection without an operating point). Each transient first powers the reference up, and the ramp with the starter's switching costs about 7,000 to 8,000 Newton iterations whatever the step. After that every forced step costs about two iterations. A testbench therefore runs as few transients as its tones allow, each at the coarsest step that keeps its figures, and starts its tones as soon as the circuit has settled.

| testbench | transient | tones | step | first tone | fitted window of each tone |
|---|---|---|---|---|---|
| loop | phase | 25, 40, 65, 100, 150, 230 and 350 kHz, voltage probe then current probe | 50 ns | 50 us | the second of two periods |
| psrr | one | 10 kHz | 0.25 us | 100 us | 200 to 400 us |
| psrr_sweep | low | 3, 10 and 30 kHz | 0.5 us | 100 us | two periods after one, one and two half periods |
| psrr_sweep | high | 100 kHz, 300 kHz and 1 MHz | 20 ns | 40 us | two, three and three periods after 15, 10 and 10 us |

The loop measurement reads each transient's tones from loop_NAME.dat and loop_NAME.tones, for every name in its list of groups, and merges them. Tones that need another step, such as those above 500 kHz that a gain margin needs at 15 ns or less, go in a group of their own with its own transient, so the phase-margin tones keep their step.

## Limits on the step

Gear integration of order 2 evaluates the circuit at an effective frequency that is higher by the fraction (2 pi f h)^2 / 3 for a step h. Each loop tone is thus taken at a frequency raised by its own fraction, so the unity crossing comes out low by about the fraction at the crossing, while the phase at the crossing barely moves. At 60 ns the crossing near 105 kHz at ff, bcs, -40 C, 1.08 V came out 0.034 kHz lower than with 40 ns, twice the fit's own spread at that corner. 50 ns moved it by 0.012 kHz. The measurement's floor of 40 samples a period would allow 71 ns.

The rejection at 10 kHz does not converge smoothly with the step. The psrr testbench of 636dd27 at tt gave the figures below, and reltol=1e-5 at 0.5 us gave 46.0099 dB, so Newton's tolerance is not the cause. The sweep's own 10 kHz tone (0.5 us steps) gives 46.0076 dB on the same netlist.

| step | 25 ns | 50 ns | 0.1 us | 0.25 us | 0.5 us | 1 us |
|---|---|---|---|---|---|---|
| rejection at tt (dB) | 46.0165 | 46.0207 | 46.0155 | 46.0123 | 46.0093 | 46.0020 |

Starting the 10 kHz tone at 60 us and fitting it from 100 to 300 us saved 7 % of the run but moved the figure at tt by a further 0.005 dB, so the tone keeps its timing.

## Settling

At 50 us the gate net is within 2 uV of its value at 100 us at every corner of both configurations (fs_hot_low is the slowest), and the first loop tone settles for another 40 us. Fits of the second and of the third period of the same burst agree within the spread given below, so one fitted period is enough.

In the rejection sweep a burst above 30 kHz needs 10 to 15 us to settle, set by the loop rather than by the tone's period (100 kHz within 0.001 dB after 15 us, 300 kHz after 10 us, 1 MHz after 5 us). The 3 kHz tone keeps its half period of settling, because a slow drift after the start-up moves it by up to 0.06 dB when it is fitted from 5 to 80 us after its start. VREF at tt is within 11 uV of its final value at 40 us.

## Agreement with the testbenches of 636dd27

All runs below are hand runs through `signoff sim` or their copied decks, with sbgr_core from its extracted layout and sbgr_amp, sbgr_start and sbgr_out from their schematics. Before means the testbenches of commit 636dd27, after means this revision.

The resolution of the loop figures is taken from two sources. The spread is the difference between fits of the second and of the third period in the same run of 636dd27. Halving its step from 40 to 20 ns moved the figures at tt by 0.0013 deg and 0.005 kHz, at slow_cold by 0.0013 deg and 0.008 kHz, and at ff_bcs_cold_low by 0.0001 deg and 0.019 kHz.

| corner | phase margin before (deg) | after | spread | unity gain before (kHz) | after | spread |
|---|---|---|---|---|---|---|
| tt | 69.3477 | 69.3475 | 0.0015 | 63.9119 | 63.9115 | 0.0068 |
| slow_cold | 80.7598 | 80.7590 | 0.0010 | 75.3320 | 75.3226 | 0.0003 |
| fast_hot | 63.8084 | 63.8097 | 0.0009 | 58.6634 | 58.6626 | 0.0070 |
| sf_cold_high | 75.4324 | 75.4320 | 0.0034 | 86.2626 | 86.2589 | 0.0137 |
| fs_hot_low | 65.7786 | 65.7772 | 0.0069 | 50.3796 | 50.3857 | 0.0096 |
| ss_bcs_hot_high | 64.3965 | 64.3969 | 0.0023 | 56.2712 | 56.2732 | 0.0057 |
| ff_bcs_cold_low | 68.4431 | 68.4466 | 0.0025 | 105.4140 | 105.4020 | 0.0164 |
| ff_bcs_hot_low | 63.7518 | 63.7531 | 0.0009 | 57.8037 | 57.8054 | 0.0056 |

| corner | rejection at 10 kHz before (dB) | after |
|---|---|---|
| tt | 46.0207 | 46.0123 |
| slow_cold | 43.5549 | 43.5578 |
| fast_hot | 46.8936 | 46.8955 |

| tone at tt | 3 kHz | 10 kHz | 30 kHz | 100 kHz | 300 kHz | 1 MHz |
|---|---|---|---|---|---|---|
| rejection before (dB) | 54.6737 | 46.0076 | 36.7509 | 29.2652 | 29.4788 | 31.5275 |
| rejection after (dB) | 54.6737 | 46.0076 | 36.7502 | 29.2653 | 29.4787 | 31.5269 |

## Cost

Iterations are the transient Newton iterations that ngspice's `rusage all` reports, and elapsed is its total time. The machine ran about 20 other simulations on 8 cores meanwhile, so the elapsed times scatter by tens of percent, and the iterations are the steadier measure.

| testbench | corner | iterations before | after | elapsed before (s) | after (s) |
|---|---|---|---|---|---|
| loop | tt | 42,762 | 25,146 | 138 | 105 |
| loop | slow_cold | 46,352 | 28,818 | 197 | 97 |
| loop | fast_hot | 41,085 | 23,479 | 189 | 94 |
| loop | sf_cold_high | 47,153 | 29,591 | 203 | 126 |
| loop | fs_hot_low | 39,404 | 21,742 | 152 | 98 |
| loop | ss_bcs_hot_high | 43,447 | 25,754 | 193 | 107 |
| loop | ff_bcs_cold_low | 45,219 | 27,685 | 194 | 112 |
| loop | ff_bcs_hot_low | 40,906 | 23,252 | 172 | 95 |
| psrr | tt | 23,326 | 10,743 | 79 | 38 |
| psrr | slow_cold | 26,414 | 13,894 | 125 | 57 |
| psrr | fast_hot | 21,428 | 8,865 | 79 | 35 |
| psrr_sweep, high transient | tt | 29,480 | 17,950 | | |
| psrr_sweep, both transients | tt | | | 185 | 128 |
