# Drift over the mismatch run

## Failure

The first landed netlist (8:64 bipolars) missed the stretch row on drift over the 30 fixed-seed mismatch samples: sample 7 reached 130.7 ppm/C with a straight slope of -78 uV/K, and three more samples lay between 71 and 92 ppm/C. Trim sets the level of VREF, not its slope, so the spread of the slope has to come from the design.

## Decomposition

`make mismatch-groups` (benches/mismatch_groups.py) gives every kit device outside one group mm_ok=0 in a scratch copy of the leaves and runs benches/slope.sp over the 30 samples at tt. That testbench reads VREF at -40, 27 and 85 C, each from its own power-up, and prints the slope between the ends. A group's draws are not the same numbers as in the full run, so each row is a spread, not a share of one sample. These are schematic runs.

| group with mismatch | first netlist: sigma(VREF)/VREF (%) | sigma of slope (uV/K) | 16:128 netlist: sigma(VREF)/VREF (%) | sigma of slope (uV/K) |
|---|---|---|---|---|
| every device | 1.14 | 20.1 | 1.04 | 14.3 |
| npn13G2 units | 0.93 | 19.3 | 0.60 | 12.6 |
| whole amplifier | 1.01 | 5.9 | 0.99 | 5.4 |
| core PMOS MP1 to MP4 | 0.52 | 5.8 | 0.51 | 5.8 |
| rppd units | 0.23 | 3.7 | 0.23 | 3.8 |
| amplifier input pair | not run | not run | 0.70 | 1.1 |
| amplifier folding sinks | not run | not run | 0.55 | 3.5 |

The first column pair is the landed netlist with its 1.5/10 um mirror load, the second the 16:128 netlist with the amplifier of this revision. The sink row was run with the earlier output stage (3.75/60 um sink, 1/85 um nulling resistor), which does not change the first stage's offset. The full run of the landed netlist gave sample 1 as its worst slope (-43 uV/K) rather than sample 7, because splitting MP1 to MP4 into halves changed the order of the draws.

The bipolars set the slope spread. The kit draws every npn13G2 instance's area with a sigma of 10 %, so the Q1 to Q2 area ratio has a spread of 10 % x sqrt(1/8 + 1/64) = 3.75 %, and that error enters the PTAT voltage as VT times the log of the ratio. The amplifier's offset is nearly constant over temperature and mostly moves the level.

## Fix

The array is 16:128, in a 12 by 12 array inside a ring of dummies. The ratio's spread falls to 10 % x sqrt(1/16 + 1/128) = 2.65 %, a factor of 0.71, and the runs gave 0.65 for the bipolars' slope spread. The lower current density lowers VBE1 by VT ln 2, so R0 went from 26 to 25 units to keep the slope near zero at tt (R1 stays at 218). This is the first attempt, and with it the worst slope of the 30 samples fell from 43 to 34 uV/K.

The sigma(VREF)/VREF target of 1.0 % is not met in the proxy runs, and the amplifier is now its largest part. Two more attempts were recorded, each on the schematic over the same 30 samples.

| attempt | change | sigma(VREF)/VREF (%) | worst slope (uV/K) | phase margin at fast_hot, schematic (deg) | kept |
|---|---|---|---|---|---|
| 1 | bipolars 16:128, R0 25 units | 1.04 | 34.1 | 66.5 | yes |
| 2 | input pair 48/4 um (was 32/4 um) | 1.005 | 34.3 | 63.7 | no |
| 3 | tail 4/12 um and folding sinks 3.5/60 um, so the pair carries more of the sinks' current | 0.96 | 34.3 | 60.5 | no |

The phase margins were taken with the amplifier of that time, whose output sink was doubled (loop_margins.md). The third attempt meets the target by 0.04 %, about a third of the 30-sample figure's own uncertainty, and costs 6 degrees of phase margin at fast_hot, where the 65 degree target is already short (loop_margins.md). Neither change was kept.

## Sign-off figures

The `.ci/run` of commit b255323 ran both mismatch rows with the core extracted. drift_mismatch gave 3.7 to 77.8 ppm/C (sample 13 worst), so every sample is under 100 ppm/C and the stretch row is met. vref_sigma gave 1.26 %, under the 2 % limit and above the 1.0 % target. The extracted netlist lists its devices in another order than the schematic, so the same seeds give other draws, and the 30-sample figures of 1.04 % on the schematic and 1.26 % on the extracted core differ by about one standard error of their difference (0.21 %, from the 13 % relative uncertainty of a 30-sample sigma). The 1.0 % target stays missed with the best figure of 1.26 % from the sign-off run.
