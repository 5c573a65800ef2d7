# Test cases

The inputs in this folder are written by the project for its own tests and testbenches. The SPICE decks explain themselves in their first lines. The start-up waveforms and the model parameter file cannot, because their readers take numbers or name and value pairs only, so they are described here.

## model_params.txt

model_params.txt is a hand-written parameter set for the real-number model sbgr_model, passed as +sbgr_params by the logic testbench (benches/logic/run.sh). It is not taken from the block simulations. Its values are round numbers near the design's: a 1.17 V extrapolated bandgap, a 0.6 V VBE at 300.15 K, an 8:1 area ratio, R1, R0 and R2 of 218, 25 and 125 units of 4750 Ohm, the divider taps at one half with no amplifier offset, and a start-up delay of 10 us above 1.08 V. At 1.2 V and 27 C the model then gives 0.6178 V at code 0.

The testbench compares VREF with the model's own code-0 value and reads t_start from the model, so its checks depend on ratios and timing only. Two values are bound to the testbench. n_r2 must stay 125, the units of R2, because a code is expected to move VREF by 1/125 of its code-0 value. t_start must exceed 200 ns, or the testbench stops with a fatal error before its power-on checks.

## startup_overshoot and startup_undershoot

Each folder holds a hand-written startup.dat in the layout that ngspice's wrdata gives the start-up testbenches (time and VREF, then time and IBIAS in A), one sample a microsecond from 0 to 11 us, and a startup.t0 of 1 us. VREF settles at 0.6 V after a peak of 0.72 V at 5 us (overshoot), or from 0.9 V through a dip to 0.5 V (undershoot). IBIAS peaks at 1.8 uA at 4 us and settles at 1.0 uA (overshoot), or peaks at 2.6 uA at 5 us and settles at 1.05 uA (undershoot).

## skew

skew/run stands for a run folder of `signoff run signoff/sbgr_skew.toml`, cut down to what doc/crossings.py reads: a report.json with made-up input hashes, a two-row spec/table.md in signoff's layout, and one-line netlists that mark sbgr_core as extracted and the other blocks as schematics. skew/sbgr_skew.toml holds two of the configuration's corners, and skew/crossings.md is the document that the script must write from them.
