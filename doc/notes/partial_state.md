# Partial state after the release

The reference can rest in a partial state after the supply ramp: at slow_cold some mismatch samples do not start within 50 us, and ff transistors with wcs passives at -40 C and 1.32 V start in more than 50 us. This is open; the starter below is the landed one.

## Failing cases

The whole circuit, sbgr_core extracted and the other blocks as schematics, with the 10 us supply ramp through 10 Ohm and the loads of benches/surroundings.inc, on the starter of commit a39a732.

| case | run | result |
|---|---|---|
| slow_cold, pins 1000, -40 C, 30 mismatch samples | `signoff sim signoff/sbgr.toml startup --corner slow_cold --samples 30 --at code=8 --at temp=-40` | nominal 27.1 us; 24 samples 14.6 to 29.8 us, samples 21 and 27 35.4 and 33.3 us; samples 4, 5, 23 and 26 gave no figure: ngspice had not finished after signoff's 30-minute limit |
| ff transistors with wcs resistors, capacitors and HBT, -40 C, 1.32 V | startup testbench at that corner, pins 0000, 1000 and 1111, no mismatch | 53.8, 50.6 and 51.0 us, against at most 50 us |

A run of signoff/long/sbgr_start_long.toml as first written, with two rows on the en start whose runs `make en-mismatch` now makes without rows, on the same circuits and with the machine shared by a `.ci/run`, gave:

| case | result |
|---|---|
| start-up, slow_cold, 30 samples | samples 4, 5, 21, 23, 26 and 27 gave no figure within signoff's 30-minute limit; the others as above |
| en raised on a settled supply, slow_cold, pins 1000, -40 C, 30 samples | 24 samples 20.3 to 32.4 us, final VREF 0.591 to 0.619 V; samples 4 and 5 gave no figure within the 30-minute limit; samples 21, 23, 26 and 27 were still running after 9 to 12 minutes when the run was stopped |
| start-up, ff with wcs passives, -40 C, 1.32 V | 53.8, 50.6 and 51.0 us at pins 0000, 1000 and 1111 |

The four slow_cold samples without a figure run so long because the starter switches between injecting and released every few tens of ns while VREF creeps at a third to a half of its final value. signoff/long/sbgr_start_long.toml holds these cases as rows and `make start-long` runs it; `make en-mismatch` runs the en start over the same samples. CI does not run it, because its resting samples alone would hold four cores for signoff's 30-minute limit, against CI's own 30 minutes. The rows stand in signoff/pending with their figures.

## Cause

The comparator's fast load (xloadfast, 0.15/4 um, gated by released) turns on with every re-arm and pulls the second stage back to release within 20 ns, before the gain device has pulled trip low. So the starter lets go at VREF near zero and again at each re-arm, instead of injecting until the release window: in a start-up at slow_cold without mismatch (pins 1000, -40 C) it released at VREF 0.002 V at 13.17 us and changed state nine more times in the next 0.23 us. Once released, its reference is pulled to vss, so it re-arms only when the slow replica falls to the comparator's offset, and each such re-arm is undone in the same way. The loop is left to climb from a fifth to a third of its current, where the bipolars barely conduct and the divider taps balance (VREF 0.12 to 0.16 V), and mismatch decides whether it climbs or sinks.

With the fast load's turn-on delayed or weakened, the starter injects without a break until the release window and the loop climbs from there by itself (attempts below), on the same runs where the landed starter rests.

## Attempts

Each keeps the comparator's reference at a quarter of vdd after the release, so that the slow replica re-arms the starter at a set fraction of its release point. Hand runs of the start-up deck (the seeds of the slow_cold run above, the starter swapped in), of the release-window deck with the gate net raised again after the release, of Newton's operating point of the whole circuit, and one rehearsal of CI.

| change | seen | kept |
|---|---|---|
| reference left at the strong divider's tap after the release, slow replica with 25 and then 17 rppd units | re-arm at VREF 0.236 and 0.383 V at slow_cold; the strong divider draws 1.29 uA at ff, 85 C, 1.32 V, against 0.2 uA for the starter after release | no |
| a weak divider (0.15/10 um diodes, about 10 nA at ff, 85 C, 1.32 V) and capacitors dividing vdd on the reference; the comparator switched to the slow replica at the release | 68 to 108 state changes at the release at slow_cold: the switch of the comparator's tail kicks the slow replica by about 40 mV through the input pair's gate, and the idle strong divider pulled the reference up | no |
| pass switch on the strong divider; replica select, fast replica, fast tail and load and the injector's pair tail switched at holdb's rise, slow replica of 20 units | start-up from the ramp over the 30 slow_cold samples 11.6 to 13.4 us, final VREF 0.591 to 0.619 V; en start over the same samples 13.5 to 15.4 us; ff with wcs passives, -40 C, 1.32 V, 8.0 to 8.6 us; re-arm at VREF 0.307 to 0.427 V, release 0.402 to 0.532 V. In a rehearsal of `.ci/run` on a clean clone, stopped after the crossing configuration had ended, Newton's operating point failed at each of the five temperatures that the drift testbench of tt sample 1 had reached (gmin and source stepping both failed, and ngspice's transient fallback took about two minutes a point, so drift alone would take hours), and en_start_vref_peak reached 10.24 % at ss_bcs_hot_high, pins 0000 (limit 10 %, 4.34 % before) | no |
| as above, with 0.3 pF of cap_cmim on the comparator's sensed input, and then with the fast tail faded by the delay node | one release instead of two at the high supply; the release-window deck at sf_cold_high then crawled from its start with en low: a run to 5 us had not ended after minutes, while the circuit without the change ran 10 us in 10 s | no |
| as above, with the mode signals taken from the release itself | Newton's point converged at -40, 0 and 85 C (tt, sample 1) in 823, 909 and 369 iterations; the start-up runs at slow_cold had taken more than two minutes of CPU each, against about one minute for the previous circuit, and were stopped | no |

Newton's point of the whole circuit with the landed starter converges in 1,058, 616 and 419 iterations at the same three temperatures. With the mode signals taken from the release through two more plain inverters it converged at none of them, and through 0.5 MOhm of rppd and 0.3 pF at 0 C alone, so whether Newton finds the point follows what lies in the loop from the comparator through its own mode switches back to it; the cause was not traced further. With the mode signals on holdb it did not converge at those temperatures with weak-divider diodes of 0.15/4 or 0.15/2 um, with nodesets on the starter's state nodes, with 200 gmin and source steps, with 2,000 iterations or with gmin=1e-12; with 1/1 um diodes, which would draw about a quarter of the strong divider's 1.29 uA at ff, 85 C, 1.32 V, it converged at -40 C, the only temperature tried.

The hand runs below use the run folders of the slow_cold start-up run above (the same seeds, core extracted) with the starter swapped in, the landed ff with wcs passives runs at -40 C and 1.32 V, and Newton's operating point of the whole circuit at tt, mismatch sample 1, 1.2 V, core extracted, with ngspice's transient fallback cut short so that only Newton, gmin and source stepping count.

| change to the landed starter | start-up | Newton's point | kept |
|---|---|---|---|
| reference held at a quarter of vdd on capacitors after the release, kept at vss for a blank after each release and back at vss after a window of tens of us set by a timer of three 0.15/100 um hv PMOS in series, mode switched at the release | every one of samples 1, 4, 5, 21, 23, 26 and 27 stopped with a timestep too small on a core npn at 14 to 18 us; the timer's hv gates load drive. With those gates on vss instead, sample 4 started in 19.3 us and sample 1 crawled from about 24 us on | running point at all 5 temperatures tried (-40, -10, 20, 50, 85 C) with the gates on drive; with them on vss and a weaker fast load, at 1 of 5 | no |
| fast load 0.15/20 um | samples 4, 5, 21, 23, 26, 27: 16.4, 19.5, 14.7, 16.0, 21.5, 16.2 us, 5 or 6 state changes each; ff/wcs cold high at pins 0000, 1000, 1111: 16.0, 16.3, 16.7 us | running point at 3 of 14 temperatures; at the others it failed or converged on states at VREF 0.026 to 0.29 V (and 0.628 V at -10 C) with the comparator's internal nodes outside the supply | no |
| gain device 0.6 um wide instead of 0.15 um | samples 4, 21, 23: 18.4, 20.2, 17.2 us (the runs of samples 5 and 26 ended without output, cause not read); ff/wcs cold high 46.3 to 49.6 us | running point at all 7 temperatures tried (-40 to 85 C in 20 C steps) | no |
| fast load's gate through 0.25 MOhm of rppd and a 16 by 16 um cap_cmim | samples 4, 5, 26: 17.9, 20.3, 36.7 us; ff/wcs cold high, pins 0000: 17.9 us | running point at 5 of 7 | no |
| fast load's gate from drive through an inverter whose NMOS (0.15/10 um) and an 8 by 8 um cap_cmim slow its fall | samples 4, 5, 26: 15.3, 16.0, 22.1 us, 6 state changes each; ff/wcs cold high, pins 0000: 17.7 us | running point at 5 of 7; the drift testbench (`signoff sim signoff/sbgr.toml drift`, core extracted) powered up at 5 of 14 temperatures at tt, 4 at fast_hot, 1 and 3 at tt samples 1 and 3, against 0, 0, 1 and 0 for the landed starter in the CI run of ec030ad | no |
| as the last, with an off NMOS (0.15/10 um) on the comparator's tail node, which Newton had left at -2.9 V | samples 4, 21, 23, 27: 14.1 to 16.1 us; sample 26: 34.9 us; sample 5: 48.1 us, because the loop sank after the release with the amplifier's inputs 7 mV apart against it, and the starter re-armed only near zero current, at 41.9 us; ff/wcs cold high, pins 0000: 17.7 us | running point at 5 of 7, and at 6 of 7 with nodesets at the running state's levels | no |

The delayed fast load, through RC or through an inverter, mends every failing start-up tried: in the runs read the starter injects without a break until it lets go once, at VREF 0.29 to 0.36 V while VREF still lags the current, and the loop then climbs by itself. Each costs Newton's point of the whole circuit at some temperatures, and every point that Newton misses is powered up by the drift, op and model testbenches, at up to about a minute each, which CI's time does not allow.

Whether Newton finds the running point turns on changes that leave the dc equations alone: a 2 by 2 um cap_cmim from drive to the comparator's sense node, open in dc but adding the capacitor model's internal node, made it fail at all four temperatures tried (-40, 0, 40, 85 C). Two ways to take those testbenches off Newton's luck were tried. Nodesets at the running state's levels (the starter's state and comparator nodes, the core's gate, vref and o1) gave the running point at 13 of 14 drift temperatures with the landed starter and 11 of 14 with the delayed fast load (tt, sample 1). A dc sweep of temperature from Newton's point at -40 C, on the drift run folders of the CI run of ec030ad with the landed starter, matched the drift testbench's VREF within 1.1 uV at tt, fast_hot and sample 20, but at slow_cold and sample 26 it left the running branch (VREF up to 0.39 V off) and at sample 9 its first point failed.

## Open

The fast load must not turn on before the gain device holds trip low at a re-arm, in a circuit whose operating point Newton still finds at least as often as the landed one, or the drift, op and model testbenches need an operating point that does not rest on Newton's luck. The re-arm above the partial states is still needed with the fast load mended, as sample 5 of the last row shows. Until then the rows of signoff/long/sbgr_start_long.toml stay pending.
