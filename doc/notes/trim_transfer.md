# Trim transfer testbench

benches/trim.sp measures VREF at each of the 16 trim codes at tt in one transient. The supply ramps up in 10 us with the pins at 0000 (code -8), which are held through a 60 us power-up. The trim register then counts the pins up to 1111, one code every 22 us, and every bit that changes moves on the same 1 ns edge. VREF is read at the end of each hold and 5 us before it, and measure/trim.py takes the steps, the reach and the error from the first value and the settling figure from the difference.

The pins come from the subcircuit trim_pins in benches/trim_pins.inc. It takes the register's bits as 0 or 1 V, scales them by vdd and drives each pin through 1 kOhm, as benches/surroundings.inc does for a fixed code. The production trim search can drive the same subcircuit from its own register.

## Hold

A hand run of the same deck with 30 us holds (tt, sbgr_core extracted with capacitance only, the other blocks as schematics) gave the settling after an edge. The distance is taken from VREF at the end of the 30 us hold, and the worst of the 15 edges is given.

| time after the edge | largest distance from the final VREF |
|---|---|
| 10 us | 33.8 uV |
| 14 us | 4.5 uV |
| 16.5 us | 1.0 uV |
| 20 us | 0.32 uV |
| 22 us | 0.16 uV |

The edge from 0111 to 1000, where all four switches move at once, is the furthest off at 10 us. There VREF first falls by 3.7 mV within 0.2 us and is still 57 uV short of its final value after 6 us. The other edges overshoot by up to 4 uV near 12 us and are the last to come within 1 uV. With 22 us holds, VREF moves by at most 0.83 uV over the last 5 us of a hold, which is below the 1 uV resolution of the data file, so settling_uv reads 1.

A hand run with 50 ns steps gave every code's VREF equal to that of the 200 ns steps to 1 uV.

## Comparison with one power-up a code

Both columns are `signoff sim signoff/sbgr.toml trim --corner tt` with sbgr_core extracted (capacitance only) and the other blocks as schematics. The first ran on 636dd27, whose testbench powered the reference up 16 times with 60 us transients. The second ran on 155ed2e.

| figure | 636dd27 | 155ed2e |
|---|---|---|
| vref_code0_v (V) | 0.601522 | 0.601524 |
| step_min_pct (%) | 0.787502 | 0.787334 |
| step_max_pct (%) | 0.802464 | 0.802628 |
| reach_low_pct (%) | -6.3474 | -6.34771 |
| reach_high_pct (%) | 5.53529 | 5.53511 |
| error_max_pct (%) | -0.0647079 | -0.0648925 |
| settling_uv (uV) | 1 | 1 |
| ngspice wall time (s) | 475 | 64 |

The wall times were taken from the run folder's deck and log on a machine shared with other simulations. The VREF of each code agrees within 1 uV at codes -8 to -1, 5 and 7, and the stepped testbench reads 2 uV higher at codes 0 to 4 and 6. One uV is 0.00017 % in the step, reach and error figures.

## Power-up tail

After a power-up at pins 1000, VREF still rises by 1.9 uV between 60 us and 600 us, with a time constant of about 120 us, while the starter's injector and the amplifier's hold nodes move by tens of mV (hand run, tt, core extracted). A settling window of 5 or 10 us cannot see this. The testbench of 636dd27 read every code 60 us after its own power-up, so all its values were about 2 uV low. The stepped testbench reads code -8 at 60 us and the later codes between 82 and 390 us, so its values are about 1.9 uV (code -8) to 0.1 uV (code 7) low. This accounts for the differences in the table above.
