# Operating points of the whole reference

## Failure

The first dc testbenches (drift as a dc sweep of temperature, line as a dc sweep of the supply, psrr and loop after a plain operating point) gave figures that did not match the transient testbenches. At tt the drift sweep returned 431 ppm/C and the line sweep 11.7 mV, against 12.5 ppm/C and 0.23 mV from single operating points and transients. Three separate faults were behind this.

1. With ngspice's default gmin of 1e-12 S, Newton iteration failed at several corner and temperature points. Gmin stepping and source stepping failed too, and ngspice fell back to its transient operating point, which runs only 10 us by default. The loop's dominant pole is near 1 Hz, so that state was not settled.
2. A dc sweep of temperature that starts from a good point at -40 C moves to a branch about 8 mV low at the next step (-35 C) and stays on it. A fresh operating point at -35 C gives the right value (0.60033 V at tt), and a sweep that starts at 25 C follows fresh operating points to within 10 uV. The false branch has equal amplifier inputs but a core current 1.3 % low, and it was not traced further.
3. The npn13G2 thermal node stalled Newton at zero current and at -40 C ("the temperature limiting function received NaN").

## Fix

- The units of Q1 and Q2 were first placed with selft=0. The extraction of the drawn core writes each npn13G2 with its geometry only, so the kit's self-heating is on there, and selft=0 was dropped from the schematic so that both views simulate alike. Every testbench powers up by a transient, which the thermal node does not stall, except op and drift, which start from Newton's point and power up wherever it fails (doc/notes/drift_testbench.md).
- Every run uses gmin=1e-15 and rshunt=1e14 (about 15 pA over all nodes at 0.6 V).
- drift first ran one power-up transient at each of 14 temperatures and read VREF and IBIAS at its end, after 80 us and later after 60 us. It now starts each temperature from Newton's point and confirms it with a 40 us transient, with a power-up only where that point does not end in the running state (doc/notes/drift_testbench.md), because the 60 us power-up was up to 14 uV short of the settled VREF at some samples and corners. line powers up to the corner's supply, then steps the supply from 1.08 to 1.32 V in 20 mV steps held 40 us each, and reads VREF at the end of each step.
- psrr and loop first took their operating point from ngspice's transient fallback (`optran 1 1 1 100n 300u 20u`). That state was not a converged Newton point, and at least one corner crossing stopped with "timestep too small" on a bipolar unit. Both now work as described below.

## Slow ramp at -40 C

The start_offset testbench (1 ms supply ramp, 2.1 mV forced amplifier offset) stopped at tt and -40 C with "timestep too small" at 0.61 ms, on a Q1 unit, with the supply near 0.6 V. Tighter tolerances in that testbench alone (chgtol=1e-16, abstol=1e-14) carry it through, and it then starts at every corner with either offset sign. Trapezoidal integration also passed, and a 1 us maximum step or reltol=3e-4 ran through but wrote repeated time points, which the start-up measurement now accepts by keeping the later sample.

## Loop gain and rejection without an operating point

A Newton operating point of the whole reference lands on the zero-current state from any start that ngspice picks itself. The first repair seeded Newton from the end of a 300 us power-up transient: the end state of 17 nodes (the core's ports and vq2, the amplifier's internal nodes, the starter's sensing node) went to `.nodeset` through parameters (`alterparam`, then `reset`), with the supply source carrying its dc value for that point and its ramp for the transient. With the core extracted the Newton point lay within 0.5 uV of the transient's VREF at tt, slow_cold and fast_hot, and the loop testbench worked there. It did not hold up elsewhere. The psrr testbench at tt with the core extracted ended with nan in the thermal nodes of the extracted bipolars, and more iterations (itl1=400), more gmin steps, the default gmin and a transient fallback behind the seed did not help. At the crossings fs, 85 C, 1.32 V and ss with bcs passives, 85 C, 1.08 V the loop testbench's gmin stepping crawled past signoff's 30 minute limit.

Both testbenches therefore work in a transient, which every corner and crossing ran through.

- psrr powers up, adds a 10 mV, 10 kHz tone to the supply at 100 us and fits offset, slope, the tone and its second and third harmonics to vdd and vref over the two periods from 200 to 400 us, at 0.25 us steps (see Time steps of the tone testbenches). A separate removal of a straight line before the fit had given 43.6 dB instead of 44.6 dB at slow_cold, because a straight line is not orthogonal to a sine over whole periods.
- loop powers up and then injects seven tones from 25 to 350 kHz, two whole periods each from 50 us at 50 ns steps, first as 1 mV in series with the gate net (between the output stage's drain and the core) and then as 1 nA into the output stage's drain (benches/tones.inc). The same fit gives the phasors over the second period of each tone, and the double-injection formula gives T at the seven tones. The crossing and its phase are interpolated between the two tones around it. On a two-stage test loop with a known margin this lands within 0.7 degrees (tests/test_measure.py).

The transient figures were compared with the seeded ac analyses on the same netlists, with the core extracted.

| figure | corner | ac from the seeded Newton point | transient |
|---|---|---|---|
| rejection at 10 kHz (dB) | slow_cold | 44.594 | 44.595 |
| phase margin (deg) | tt | 65.91 | 65.42 |
| phase margin (deg) | slow_cold | 72.63 | 72.08 |
| phase margin (deg) | fast_hot | 61.47 | 61.29 |

The transient loop testbench gave 70.5 degrees at fs, 85 C, 1.32 V and 67.4 degrees at ss with bcs passives, 85 C, 1.08 V, on the schematic, where the seeded ac analysis had not finished.
