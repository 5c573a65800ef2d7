# Starter

sbgr_start senses vref with an inverter of two stacked NMOS (0.15/14.5 um each) and a PMOS load (0.15/20 um) whose gate is also on vref. A first CMOS inverter after the sensing node gives holdb, and a second one drives the injector: a 0.15/6 um limiter, a 0.5/0.13 um switch and a 0.5/0.13 um enable NMOS in series from gate to vss. While vref is low the injector sinks 1.9 to 5.6 uA from gate (held at 0.6 V) and holdb is low. Once vref passes about 0.46 V the injector lets go within 2 mV of the trip, holdb rises to vdd and the block draws the load current of the released inverter only (0.03 uA typical).

Driving en low opens the load through a PMOS switch, clamps the sensing node to vss and opens the enable NMOS, so the injector and the sensing path are both off and holdb is high. Every gate is driven in both states. The only nodes between two off devices are the stack and injector midpoints.

| port | function |
|---|---|
| vdd, vss | supply, 1.08 to 1.32 V |
| en | high runs the starter, low turns the load and the injector off |
| vref | sensed through three gates |
| gate | node of the core's PMOS sources, pulled low while the starter is active |
| holdb | CMOS output, low while active, high once released or disabled |

## Requirements

| figure | condition | limit |
|---|---|---|
| release_v | injector current below 10 nA with gate at 0.6 V, vref rising | 0.37 to 0.545 V |
| injector current | vref = 0, gate from 0.3 V to vdd - 0.2 V | 1 to 8 uA |
| supply current after release | vref from 0.56 to 0.65 V | below 0.2 uA, target 0.1 uA |
| gate current after release | vref from 0.56 to 0.65 V | below 1 nA |
| supply and gate current, en low | vref = 0, ff, 85 C | below 5 nA |
| holdb | active, released | below 0.1 V, above vdd - 0.1 V |

## Results

The testbench benches/start_window.sp sweeps vref from 0 to 0.7 V in 1 mV steps with gate held at 0.6 V and en fed through 1 kOhm. It then takes operating points at vref = 0.6 V and with en low. The figures below come from the schematic, run once per corner combination.

| mos | passives | temp (C) | vdd (V) | release_v (V) | trip_v (V) | inject_ua | idd_on_ua | idd_off_na |
|---|---|---|---|---|---|---|---|---|
| tt | typ | 27 | 1.2 | 0.451 | 0.450 | 3.33 | 0.028 | 0.020 |
| ss | wcs | -40 | 1.08 | 0.430 | 0.429 | 2.91 | 0.002 | 0.002 |
| ss | wcs | -40 | 1.32 | 0.530 | 0.530 | 4.35 | 0.044 | 0.004 |
| ss | wcs | 85 | 1.08 | 0.401 | 0.400 | 1.92 | 0.005 | 0.019 |
| ss | wcs | 85 | 1.32 | 0.503 | 0.502 | 2.70 | 0.037 | 0.026 |
| ff | bcs | -40 | 1.08 | 0.408 | 0.407 | 4.21 | 0.021 | 0.012 |
| ff | bcs | -40 | 1.32 | 0.501 | 0.500 | 5.56 | 0.104 | 0.027 |
| ff | bcs | 85 | 1.08 | 0.384 | 0.382 | 2.60 | 0.023 | 1.248 |
| ff | bcs | 85 | 1.32 | 0.482 | 0.480 | 3.32 | 0.084 | 1.386 |

A second deck swept gate from 0.3 V to vdd - 0.2 V at vref = 0 and vref from 0.56 to 0.65 V, on the same schematic and corners.

| mos | temp (C) | vdd (V) | injector min / max (uA) | supply after release, max (uA) | gate current after release (nA) | gate current, en low (nA) | vref input current at 0.6 V (nA) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 1.2 | 2.08 / 3.68 | 0.036 | 0.003 | 0.001 | 0.13 |
| ss | -40 | 1.08 | 2.15 / 2.97 | 0.005 | 0.000 | 0.000 | 0.02 |
| ss | -40 | 1.32 | 2.80 / 4.73 | 0.058 | 0.000 | 0.000 | 0.01 |
| ss | 85 | 1.08 | 1.28 / 2.02 | 0.008 | 0.003 | 0.002 | 0.05 |
| ss | 85 | 1.32 | 1.63 / 3.15 | 0.045 | 0.003 | 0.002 | 0.04 |
| ff | -40 | 1.08 | 2.79 / 4.43 | 0.031 | 0.001 | 0.000 | 0.33 |
| ff | -40 | 1.32 | 3.34 / 6.48 | 0.123 | 0.001 | 0.000 | 0.25 |
| ff | 85 | 1.08 | 1.61 / 2.88 | 0.030 | 0.222 | 0.117 | 0.82 |
| ff | 85 | 1.32 | 1.92 / 4.20 | 0.105 | 0.222 | 0.117 | 0.62 |

holdb stayed below 1 uV while active and within 0.7 mV of vdd after release at every corner. The supply current after release exceeds the 0.1 uA target at ff, 1.32 V (0.123 uA at vref = 0.56 V) but stays under the 0.2 uA limit.

Thirty fixed-seed mismatch samples (kit mismatch libraries, seed 1) gave a release sigma of 3.3 mV. The extreme samples were 0.375 V at ff, 85 C, 1.08 V and 0.537 V at ss, -40 C, 1.32 V, so the nominal margins of 14 mV at both edges of the window are about 4 sigma of mismatch.

## Design notes

The release is close to a fixed fraction of vdd (it moves about 0.42 V per volt of supply). With the load gate on vref the PMOS and the NMOS stack weaken together at ss and strengthen together at ff, and their threshold drifts over temperature cancel as well. What is left at a given supply is 45 to 50 mV across ss, ff, -40 and 85 C, against 100 mV from the supply range.

The price is the load on vref. The three gates hold 7.4 um2, which is 40 fF at vref = 0 and 70 to 100 fF near the running point. Gate tunnelling draws 0.13 nA from vref at tt and 0.82 nA at ff and 85 C, about 0.5 mV on the 600 kOhm node. The area follows from the released current, because both devices are already at minimum width.

The tracking does not hold at the skewed corners, which are not in the sign-off corner list (see below).

## At the skewed corners

The release leaves its window at two of the corner crossings, and the whole reference still starts at both. The figures come from the schematic, from a run of the crossing script (benches/crossings.py) on commit d00121c, with typical passives and bipolars. A later run, on netlists that moved from commit c579b86 to 2977ece during the run, gave the same release figures and start times of 8.5 to 19.5 us at both crossings, with every final VREF inside its limits.

| crossing | release_v (V) | startup, code 1000 | en_start, pins 0000 | en_start, pins 1111 |
|---|---|---|---|---|
| sf, -40 C, 1.32 V | 0.554 | 7.4 us, 0.6000 V | 10.8 us, 0.5619 V | 8.5 us, 0.6333 V |
| fs, 85 C, 1.08 V | 0.354 | 16.8 us, 0.5994 V | 19.2 us, 0.5615 V | 19.5 us, 0.6324 V |

The limits are 0.37 to 0.545 V for the release, 50 us for both start times, 0.582 to 0.618 V after the supply ramp and 0.52 to 0.68 V after the en step.

At sf the load's PMOS is fast while the stack's NMOS is slow, so both shifts raise the release, and at fs both lower it. At ss and ff they cancel instead. At -40 C and 1.32 V the release is 0.479 V at fs, 0.501 V at ff, 0.530 V at ss and 0.554 V at sf. At 85 C and 1.08 V it is 0.354, 0.384, 0.401 and 0.430 V in the same order. The skew spreads the release by 75 mV, the supply range adds 100 mV and temperature about 30 mV, so the release spans 0.354 to 0.554 V against a window of 175 mV. To first order, resizing the inverter or moving the load's gate trades the supply slope against the ss to ff tracking, but the skew term stays equal to the threshold shift itself, so no sizing of this inverter fits the window. A release set by two matched NMOS, one on vref and one on a fixed fraction of vdd from a divider of PMOS diodes in their own wells, would remove both threshold terms. It is not designed, and the start_release row is missed at these two crossings.

The narrow case is sf at -40 C and 1.32 V with pins 0000, where the release lies 8 mV below the running VREF. Pins 0000 are set only on a part whose VREF at code 1000 is about 7 % high, and such a part runs near 0.6 V at 0000, about 46 mV above the release.

## Failures met and their fixes

| case | cause | fix |
|---|---|---|
| load gate on vss, trip_v from 0.27 to 0.54 V across the corners | the stack's threshold moves 170 mV between ss and ff, and about 90 mV over temperature, against a load current that hardly moves | load gate moved to vref |
| injector on the sensing node, release up to 0.74 V at ff, 85 C | the injector still took 10 nA until the sensing node fell below about 50 mV | injector driven by a second inverter after holdb, so release is within 2 mV of the trip |
| single 0.15/4 um injector NMOS, 2.9 nA from gate at 0 V drive, ff, 85 C | long lv NMOS leak more than minimum-length ones (reverse short-channel effect): 3.1 nA for 0.15/4 um against 0.5 nA for 0.15/0.13 um at 1.32 V | minimum-length switch in series with the limiter, and minimum-length NMOS on every off path, giving 0.22 nA |

## With the reference

The en_start deck (en step on a settled supply, code 1000) was run on the full schematic outside signoff at tt, slow_cold and fast_hot. VREF settled to 0.595 to 0.601 V, entering the 1 % band around 0.600 V 6 to 11 us after the en edge. With the injector's drain left open, VREF stayed at 0.3 mV at tt, so the starter alone brings the core out of its zero state.

## Overshoot at start

While the starter holds the amplifier's output stage off, the injector pulls the gate net down faster than VREF can follow through R2 and its 2 pF load, so VREF overshoots before the release and the amplifier then brings it back. In the `.ci/run` of commit b255323 (core extracted) the peak of VREF in the start-up and en start testbenches reached 1.25 V at fast_hot, -40 C, pins 1111, and 1.15 V at tt over the mismatch run, against a supply of 1.32 and 1.2 V. VREF settles within the start-up limits every time, and no row of the specification limits the peak, so an ADC that samples VREF must wait for the start-up time after en or the supply rises.

## Not run

The sign-off rows are run by the sign-off configuration, and the crossings by their own run. No mismatch run was made at the skewed corners. The starter is simulated as a schematic, because only the core is drawn.
