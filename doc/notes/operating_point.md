# Operating points of the whole reference

## Failure

The first dc testbenches (drift as a dc sweep of temperature, line as a dc sweep of the supply, psrr and loop after a plain operating point) gave figures that did not match the transient testbenches. At tt the drift sweep returned 431 ppm/C and the line sweep 11.7 mV, against 12.5 ppm/C and 0.23 mV from single operating points and transients. Three separate faults were behind this.

1. With ngspice's default gmin of 1e-12 S, Newton iteration failed at several corner and temperature points. Gmin stepping and source stepping failed too, and ngspice fell back to its transient operating point, which runs only 10 us by default. The loop's dominant pole is near 1 Hz, so that state was not settled.
2. A dc sweep of temperature that starts from a good point at -40 C moves to a branch about 8 mV low at the next step (-35 C) and stays on it. A fresh operating point at -35 C gives the right value (0.60033 V at tt), and a sweep that starts at 25 C follows fresh operating points to within 10 uV. The false branch has equal amplifier inputs but a core current 1.3 % low, and it was not traced further.
3. The npn13G2 thermal node stalled Newton at zero current and at -40 C ("the temperature limiting function received NaN").

## Fix

- The units of Q1 and Q2 are placed with selft=0. Each unit dissipates under 0.1 uW, so the self-heating it drops is well under 1 mK.
- Every run uses gmin=1e-15 and rshunt=1e14 (about 15 pA over all nodes at 0.6 V).
- drift runs one 80 us power-up transient at each of 14 temperatures and reads VREF and IBIAS at its end. line powers up to the corner's supply, then steps the supply from 1.08 to 1.32 V in 20 mV steps held 40 us each, and reads VREF at the end of each step.
- psrr and loop keep an ac analysis, which needs an operating point. For that point, ngspice's transient fallback is set to a 300 us run with a 20 us supply ramp (`optran 1 1 1 100n 300u 20u`). The phase margins it gives agree with those from a converged Newton point within 2.5 degrees at every corner (hand runs).

## Slow ramp at -40 C

The start_offset testbench (1 ms supply ramp, 2.1 mV forced amplifier offset) stopped at tt and -40 C with "timestep too small" at 0.61 ms, on a Q1 unit, with the supply near 0.6 V. Tighter tolerances in that testbench alone (chgtol=1e-16, abstol=1e-14) carry it through, and it then starts at every corner with either offset sign. Trapezoidal integration also passed, and a 1 us maximum step or reltol=3e-4 ran through but wrote repeated time points, which the start-up measurement now accepts by keeping the later sample.
