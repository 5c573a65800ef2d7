# Test cases

The inputs in this folder are written by the project for its own tests and testbenches. The SPICE decks and the recorded start-up waveforms explain themselves in their first lines. The model parameter file cannot, because the model's reader takes name and value pairs only, so it is described here.

## model_params.txt

model_params.txt is a hand-written parameter set for the real-number model sbgr_model, passed as +sbgr_params by the logic testbench (benches/logic/run.sh). It is not taken from the block simulations. Its values are round numbers near the design's: a 1.17 V extrapolated bandgap, a 0.6 V VBE at 300.15 K, an 8:1 area ratio, R1, R0 and R2 of 218, 25 and 125 units of 4750 Ohm, the divider taps at one half with no amplifier offset, and a start-up delay of 10 us above 1.08 V. At 1.2 V and 27 C the model then gives 0.6178 V at code 0.

The testbench compares VREF with the model's own code-0 value and reads t_start from the model, so its checks depend on ratios and timing only. Two values are bound to the testbench. n_r2 must stay 125, the units of R2, because a code is expected to move VREF by 1/125 of its code-0 value. t_start must exceed 200 ns, or the testbench stops with a fatal error before its power-on checks.
