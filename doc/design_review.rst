Design review
=============

The plan was worked through case by case before design, again after a second reading of the plan, and a third time for the drawn core, the model and the first landed netlist. Each row gives the case that failed on paper, its severity, what was done, and the run that now covers it. Runs named here are configured in ``signoff/sbgr.toml`` unless marked as a hand run.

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
     - Q1 is sixteen unit instances and Q2 one hundred and twenty-eight (first eight and sixty-four, see F1), never Nx or m. The resistor ratios were solved again for each array.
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
     - R1/R0 comes from the typical temperature sweep, then R2 at 125 units gives 0.600 V. It was 218 to 26 units with the 8:64 array and is 218 to 25 with the 16:128 array.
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
     - sbgr_core is drawn (layout/sbgr_core.py). signoff/sbgr.toml gives it its layout key, so every row there runs with the core extracted (capacitance only), and signoff/sbgr_core.toml judges DRC, LVS, extraction, VREF with the drawn core at every corner, the own LU.b and wide-metal measurement and the centroid offsets.
     - Every row of signoff/sbgr.toml and signoff/sbgr_core.toml
   * - S3
     - Breaking the loop at the gate net can take the mirror gates and the amplifier's own bias devices off the output, and the bias devices' positive feedback hides about half of the output stage's gm.
     - Overstates phase margin
     - The amplifier takes its bias from a separate port (pbias), tied to the gate net at the top level. The loop bench breaks only the output stage's drain with a double-injection probe, so the core gates and the bias devices stay on the load side and both loops are in the return ratio. The output device is wide (weak inversion) so that its gm is well above the bias loop's.
     - loop at every corner; a hand-run 0.2 mV input step settled without overshoot on VREF at tt, slow_cold and fast_hot
   * - D1
     - The extraction writes each npn13G2 with its geometry only, so the schematic's selft=0 does not reach the extracted core, and the kit's thermal node that stalled Newton comes back there.
     - Breaks agreement between the views
     - selft=0 is dropped from the schematic, so both views simulate with the kit's self-heating. Every testbench powers up by a transient. Newton seeded from a transient still met nan in the thermal nodes (psrr at tt, extracted) or crawled past the time limit (loop at two hot crossings), so psrr and loop are measured in transients too (doc/notes/operating_point.md).
     - Every row, on the schematic and the extracted core
   * - D2
     - An ideal PTAT term in the model misses the card's VBE difference by about 1 mV at 85 C, which R2/R0 turns into about 5 mV of VREF.
     - Breaks model_agreement
     - The model bench simulates one Q1 and one Q2 unit at their own currents at seven temperatures and keeps VBE1 as VG0, VBE0 and eta and the VBE difference as nf VT ln 8 plus a quadratic departure, with the unit resistor, the PMOS output conductance and the amplifier's offset from their own block simulations (doc/notes/model.md). The amplifier's systematic offset, about 0.1 mV, was the largest term left out at first, at 1.7 mV of VREF.
     - model_agreement, model_vref; tests/test_model.py
   * - D3
     - VREF moves only 1 to 3 mV over temperature, so a model frozen at 27 C passes the 3 mV agreement row.
     - Hides a dead temperature input
     - The project row model_ibias holds the model's IBIAS within 0.5 % of the transistors' over the same sweep. With the planted fault that holds the model at 27 C, a hand run at tt gave 1.08 % on IBIAS and still 0.59 mV on VREF.
     - model_ibias and the fault model_temperature_stuck
   * - D4
     - A tap-ratio difference of 0.1 % between the va and vb dividers acts as an offset proportional to VBE, about 0.5 % of VREF and 15 ppm/C, and no simulated row sees a layout gradient.
     - Breaks vref_corners and drift on silicon
     - The four half-dividers share one common centroid in the resistor array and both sides are chained in the same direction. R0 and R2 are spread over the same span. The taps run as a pair along the channel under the bottom row. The layout script prints each group's centroid offset.
     - centroid_bipolars, centroid_sources, centroid_dividers, centroid_r0_r2 (signoff/sbgr_core.toml)
   * - D5
     - One violating and one clean layout, each with a single shape, pass a rule script that reports the first distance or halves every distance.
     - Hides a broken rule measurement
     - The tests of layout/rules.py place N+ areas at 12 and 24 um from the tie in both orders (24.0 um expected), at 19.9 and 20.1 um, and spacing cases just either side of every width, run and spacing threshold.
     - tests/test_rules.py; lub_distance and wide_metal_spacing
   * - F1
     - Drift over the 30 mismatch samples reached 130.7 ppm/C (sample 7) against the 100 ppm/C stretch row. Mismatch on one group at a time showed the bipolars setting the slope spread (19.3 of 20.1 uV/K).
     - Misses the drift_mismatch stretch row
     - The bipolar array is 16:128 in a 12 by 12 array inside a dummy ring, which lowers the spread of the Q1 to Q2 area ratio by a factor of 0.71 (doc/notes/drift_mismatch.md).
     - drift_mismatch and vref_sigma
   * - F2
     - Drift at fast_hot was 33 to 35 ppm/C, most of it from above 60 C, against a 30 ppm/C target.
     - Costs drift margin
     - The amplifier's mirror load is 4/10 um, so its VSG is close to the output device's and the first stage's systematic input error changes by 43 uV over temperature instead of 184 uV. The starter's gate leakage on vref was measured at 0.11 mV of the fall and left (doc/notes/hot_drift.md).
     - drift at every corner
   * - F3
     - loop and psrr took their operating point from ngspice's transient fallback, and at a corner crossing that fallback stopped with "timestep too small".
     - Leaves the ac rows without a figure
     - loop seeds Newton through nodesets from the end of a power-up transient and prints the difference between the two states. psrr measures a 10 kHz supply tone in a transient (doc/notes/operating_point.md).
     - phase_margin and psrr at every corner; doc/crossings.md
   * - F4
     - Phase margin at fast_hot was 63 degrees and rejection at 10 kHz 44.2 dB at slow_cold, against targets of 65 degrees and 45 dB.
     - Costs stability and rejection margin
     - Cc grows to 60 by 60 um, which lowers the crossing at fast_hot to about 70 kHz. The targets pull against each other, and every recorded attempt is listed in doc/notes/loop_margins.md. The phase margin target is missed at fast_hot with the core extracted and the rejection target at slow_cold. Both limits are met.
     - phase_margin and psrr
   * - F5
     - With a doubled output sink, the start from en at pins 0000 with ss transistors, bcs passives, 85 C and 1.32 V did not settle: VREF swung between 0.5 and 1.2 V, because the sink follows the core current through nbias, deepens the overshoot while the starter holds the output stage off, and the undershoot then falls below the release.
     - Breaks en_start_time at a corner crossing
     - The output sink stays at 0.5 uA and the phase margin comes from Cc instead.
     - en_start at every crossing (doc/crossings.md)
   * - L1
     - Every wake-up drove VREF towards the supply and IBIAS to five to seven times its value (1.211 V and 5.35 uA at fast_hot, 85 C, pins 1111; 7.23 uA at slow_cold, -40 C, pins 0000), because o1 was held at vdd while the starter injected and the output sink then ran the core up while o1 slewed back through Cc. No row saw it.
     - Disturbs the ADC's buffer and the front end's bias on every wake-up
     - o1 is held on a full-size replica of the output stage while the starter injects, the first stage's tail follows nbias, the starter senses a fast replica of the core current and fades its injection before it trips, and holdb follows the release by about 1 us (doc/notes/wake_up.md).
     - startup_vref_peak, startup_ibias_peak, en_start_vref_peak, en_start_ibias_peak at every corner of signoff/sbgr.toml and signoff/sbgr_skew.toml; tests of measure/startup.py
   * - E1
     - A starter that senses vref, or any tap of R2, keeps injecting for 1.5 time constants after the core current is right once a capacitor of 5 to 10 pF sits on vref, and its release left the 0.37 to 0.545 V window at sf, -40 C, 1.32 V (0.554 V) and fs, 85 C, 1.08 V (0.354 V).
     - Breaks the wake-up rows with a vref capacitor; start_release at the skewed processes
     - The starter compares replicas of a core source, each into its own rppd resistor, against a quarter of vdd from four matched PMOS diodes in their own wells. It has no vref port, so no capacitor on vref can delay it, and the skew of its threshold devices no longer moves the release (doc/notes/starter.md).
     - start_release and start_idd_on in signoff/sbgr_skew.toml at sf and fs; start_release at every corner of signoff/sbgr.toml
   * - L7
     - At each re-arm the comparator's fast load pulls it back to release within 20 ns, so the starter lets go near zero current and the loop rests.
     - Breaks startup_time
     - Open; attempts in doc/notes/partial_state.md.
     - signoff/long/sbgr_start_long.toml (make start-long), pending
