# VREF spread before trim

## Failure

The first whole-circuit netlist gave sigma(VREF)/VREF = 2.03 % over the 30 fixed-seed mismatch samples at tt, against the limit of 2 %.

## Cause

The mismatch was switched off (mm_ok=0) on every device but one group at a time, and the 30 samples were run again for each group. These were hand runs of the schematic with a 60 us power-up transient per sample.

| group with mismatch | sigma(VREF)/VREF, first netlist | after the fix |
|---|---|---|
| all devices | 2.03 % | 1.39 % |
| npn13G2 units | 0.99 % | 0.99 % |
| core PMOS MP1 to MP4 | 0.48 % | 0.48 % |
| rppd units | 0.23 % | 0.23 % |
| whole amplifier | 1.98 % | 1.07 % |
| amplifier folding sinks | 1.20 % | not run |
| amplifier input pair | 0.73 % | not run |
| amplifier mirror load | 0.60 % | not run |
| amplifier cascodes | 0.10 % | not run |
| amplifier output stage and bias | 0.02 % | not run |

The folding sinks (4/20 um, 80 um2, in moderate inversion at 0.4 uA) had a gm of about 0.8 times that of the input devices, so their threshold mismatch reached the input almost in full.

## Fix

The sinks are now 3/60 um (180 um2, W/L = 0.05), which lowers their gm/I by about half and their threshold mismatch by a third. The sink reference and the output sink moved to L = 60 um with it, and the cascode bias stack was raised (0.3/40 um triode device) so that the sinks keep about 0.29 V across them at tt. The input pair doubled to 32/4 um. The mismatch run of signoff then gave 1.39 %, still above the 1.2 % target of the plan. A later run of the same netlist gave 1.27 %, after the testbench's load devices moved ahead of the reference in the netlist and so took their draws first. The 30-sample figure moves by about 0.1 % with the draw order.

A first attempt also enlarged the mirror load to 3/20 um and the input pair to 24/6 um. That netlist oscillated at fast_hot with a 20 us period and lost 10 degrees of phase margin at tt, and it was dropped. The three changes were made together and were not separated, but the mirror load's gate capacitance (about 1.6 pF against 1.3 uS) put its pole near 300 kHz, close to the loop's crossing, which is the likely cause.
