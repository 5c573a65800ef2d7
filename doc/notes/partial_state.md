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

Once released, the starter pulls its comparator's reference to vss, so it re-arms only when the slow replica of the core current has fallen to the comparator's offset, near zero current. During the ramp it lets go while the core nodes still lag the current; the loop can then fall back into a low-current state in which the bipolars barely conduct and the divider taps balance, so the amplifier has no error to act on and mismatch decides whether the core climbs or sinks. That state lies far above the re-arm point, so nothing injects while the core rests there (VREF 0.12 to 0.16 V).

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

## Open

The starter needs a re-arm above the partial states whose mode switch does not kick its own input, and a whole circuit whose operating point Newton finds, so that the drift, op and model testbenches keep their cost. Until then the rows of signoff/long/sbgr_start_long.toml stay pending.
