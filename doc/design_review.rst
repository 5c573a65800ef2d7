Design review
=============

The plan was worked through case by case before design, and again after a second reading of the plan. Each row gives the case that failed on paper, its severity, what was done, and the run that now covers it. Runs named here are configured in ``signoff/sbgr.toml`` unless marked as a hand run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A Miller capacitor from the gate node (which follows vdd) into a first-stage output referred to vss injects supply ripple into the dominant node. Rejection at 10 kHz comes out between 8 and 26 dB.
     - Breaks psrr
     - The first stage folds the PMOS pair into NMOS sinks and cascodes with a PMOS mirror load, so its output sits a VSG below vdd. The second stage is a PMOS common source on the gate node with an NMOS sink. Cc and its nulling resistor join two nodes that both follow vdd.
     - psrr and loop at every corner
   * - R2
     - One Q1 device against the kit's 10 % per-instance area mismatch gives about 2.4 % sigma of VREF from the bipolars alone.
     - Breaks vref_sigma
     - Q1 is eight unit instances and Q2 sixty-four, never Nx or m. The resistor ratios were solved again for the 8:64 array.
     - vref_sigma, drift_mismatch
   * - R3
     - At slow_cold the vdd pin settles 60 uV below 1.08 V, so a measured crossing of 1.08 V never happens and the start-up time has no start.
     - Breaks startup_time
     - The start instant is taken from the ramp's definition, t0 = t_start + 10 us x min(1, 1.08/vdd), and the settling instant is the last entry into the 1 % band.
     - startup at every corner and both temperatures; the measurement's own tests
   * - R4
     - Pins 0000 read as code 0 put VREF at 0.562 V, and a model fed the signed code through the unsigned formula misses by 38 mV.
     - Breaks vref_typical, vref_corners, startup_final, model_agreement
     - The code c is two's complement and the pins carry c + 8, so code 0 is pins 1000. Every bench ties the pins to 1000 unless it names a code.
     - op at tt with pins 1000; trim_switch (ratio_1000)
   * - R5
     - The offset gain to VREF is 5.5/a (about 11), not 9, and the MP1 to MP2 and tap ratio terms were missing from the spread budget.
     - Costs spread margin
     - The budget was rebuilt with every contributor. A mismatch run with one device group at a time showed the folding sinks as the largest term, so they were made long and weak (3/60 um) and the input pair 32/4 um. The spread is 1.27 to 1.39 % in two sign-off runs with different draw orders, above the 1.2 % target and under the 2 % limit.
     - vref_sigma
   * - R6
     - The resistor ratio was not solved against the kit's npn13G2 (NF = 1.018), leaving a slope near -0.1 mV/K and VREF at 0.593 V.
     - Breaks drift and vref_typical as first sized
     - R1/R0 (218 to 26 units) comes from the typical temperature sweep with an ideal amplifier, then R2 at 125 units gives 0.600 V.
     - drift and op at tt
   * - R7
     - In the first plan the ramp kicked the floating first-stage output through Cc and started the core without the starter, so no start-up row tested the starter.
     - Hides the starter from every start-up row
     - The R1 topology removes the coupling. A bench steps en on a settled supply, and the open-injector fault must fail it.
     - en_start_time, en_start_final, the starter fault
   * - R8
     - The release window's lower edge was set below the degenerate state's reach: at -40 C the loop only beats a 3-sigma offset once VREF passes 0.37 V at code 1111.
     - Costs start-up margin
     - The starter releases between 0.37 and 0.545 V at ss and ff, -40 and 85 C, 1.08 and 1.32 V.
     - start_release; startup_mismatch_1111
   * - R9
     - The trim switches sit in series with R2 and their gates follow vdd. Minimum switches move VREF by several mV over the line sweep.
     - Costs line and drift margin
     - The four closed switches total at most 300 Ohm at pins 0000. They are thick-oxide NMOS of 160/0.45 um, because thin-oxide switches of that size leak several nA at ff and 85 C.
     - trim_switch_resistance; line and drift
   * - S1
     - With both bipolars off and an adverse amplifier offset, the amplifier's output device can source the few uA that the injector sinks, so VREF can rest near zero with the starter still on.
     - Breaks start-up on a slow ramp
     - While the starter is active its holdb output holds the first-stage output at vdd through a PMOS in the amplifier, so the output device is off until release.
     - start_offset_final (1 ms ramp, 2.1 mV offset of each sign forced at the amplifier input)
   * - S2
     - No configuration holds the extracted core to the binding rows, so a layout that loses phase margin would still pass.
     - Breaks the binding rows after layout
     - Not built yet. The drawn core will get a configuration of kind analog whose benches run the whole sbgr with the extracted core against every binding row except vref_sigma.
     - Listed in signoff/pending
   * - S3
     - Breaking the loop at the gate net can take the mirror gates and the amplifier's own bias devices off the output, and the bias devices' positive feedback hides about half of the output stage's gm.
     - Overstates phase margin
     - The amplifier takes its bias from a separate port (pbias), tied to the gate net at the top level. The loop bench breaks only the output stage's drain with a double-injection probe, so the core gates and the bias devices stay on the load side and both loops are in the return ratio. The output device is wide (weak inversion) so that its gm is well above the bias loop's.
     - loop at every corner; a hand-run 0.2 mV input step settled without overshoot on VREF at tt, slow_cold and fast_hot
