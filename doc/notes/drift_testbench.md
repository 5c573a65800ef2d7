# Drift testbench

The drift rows take VREF and IBIAS at 14 temperatures from -40 to 85 C at 1.2 V, code 0, and the box method of measure/drift.py. benches/drift.py is a command testbench: it writes its own decks around $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs them in ngspice one after the other, so each run of the row is one sample at one corner, as before.

## Settled points

Each temperature starts from Newton's solution of the whole circuit with the supply already at 1.2 V, and a transient of 40 us then runs from that point (benches/simulate.py, `settle`). A point is taken when it ends in the running state:

| check | limit |
|---|---|
| VREF change over the last 10 us, worked out in ngspice in nV | below 0.5 uV |
| VREF at 40 us | 0.45 to 0.75 V |
| the starter's released node and holdb at 40 us | above vdd/2 |

Newton alone cannot be trusted here, because the starter is a latch at dc and the core has its zero and degenerate states. In the runs of this testbench Newton landed on the running state at most temperatures, but it also landed on a state with the starter injecting (2.1 mV high at tt and 20 C), on the degenerate state (VREF 0.25 to 0.31 V at slow_cold from -40 to -10 C) and on the zero state, and at about one point in twenty it failed outright, with gmin stepping, source stepping and the transient operating point all stopping on a core npn. The 40 us transient carries most wrong starts into the running state. A point that fails a check, or whose run was aborted, is taken again from a power-up at that temperature: the 10 us ramp through 10 Ohm of the other testbenches, run to 150 us with abstol=1e-14. A power-up must settle to 0.5 uV over its last 20 us, or the testbench fails. The errors that ngspice prints for an aborted point are therefore expected in points.log and are not checked there, while the power-up run must be free of them.

The op testbench (benches/op.py) takes its one point at each corner and sample in the same way and averages the supply current over the last 20 us of the transient. The model testbench takes the whole circuit's points over temperature, supply and code in the same way.

## Mismatch sample 20

In the CI run of 636dd27, sample 20 of drift_mismatch stopped at 0 C with "timestep too small" and printed no figure. A hand run of that testbench's 0 C power-up alone (tt with the mismatch libraries, seed 20, core extracted) stopped the same way at 10.14 us, with a timestep of 6e-20 s, on the instance x828 of the extracted core, one of the 16 Q1 units on va. The deck did not carry the tighter current tolerance (abstol=1e-14) that the start-up testbenches already use for the same stop of a core npn's thermal node at near-zero current (doc/notes/operating_point.md, slow ramp at -40 C). With abstol=1e-14 the same power-up ran through and gave VREF 0.588677 V at 0 C. Sample 5 at -40 C stopped on the same unit at 39 us in a power-up with steps of up to 1 us, and ran through with the tighter tolerance too. Every power-up of the testbench therefore carries abstol=1e-14. Why Newton fails inside that unit's thermal node at those currents was not traced further.

## Settling of the old power-up

The old testbench read each temperature at the end of a 60 us power-up. That was not always settled. Sample 5 at -40 C read 0.590718 V there, while a 300 us power-up reached 0.5907325 V at 100 us and stayed, as did the Newton point of the new testbench (0.590732 V). At slow_cold and 85 C the 60 us power-up read 0.605268 V against 0.6052764 V after 200 us and 0.605276 V from the new testbench. These tails change the box figure by up to about 0.2 ppm/C.
