# mitre-ref: sbgr, a 0.60 V sub-bandgap reference on IHP SG13G2

sbgr is a 0.600 V voltage reference with a 1.0 uA bias-current output for the ADC and analog front end of a wearable ECG and PPG chip. It runs from the 1.2 V core rail (1.08 to 1.32 V) over -40 to 85 C and draws about 6 uA. VREF is set below the silicon bandgap by current division: a current proportional to VBE and a PTAT current are summed in the core's PMOS sources, and a copy of their sum develops VREF across a resistor. A 4-bit trim moves VREF by 0.8 % a code.

```
 vdd ──┬───────────────┬────────┬────────┬────────┬──────────────┐
   sbgr_amp           MP1      MP2      MP3      MP4         sbgr_start
   folded PMOS pair,   │  gate ─┴────────┴────────┘              │ senses vref,
   PMOS output ────────┘   │va     │vb       │vref    └─► ibias   │ pulls gate low,
      ▲      ▲           Q1 x8   R0+Q2 x64   R2 ─ s3..s0          │ holds the amplifier
      │ta    │tb         R1a/b    R1a/b       │                   │ until released
      └──────┴────────── divider taps        sbgr_out: trim switches from t3..t0
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), from the last `signoff run signoff/sbgr.toml` that `.ci/run` made on a clean clone of this repository, with the corners tt (1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, -40 C) and fast_hot (ff, bcs, 1.32 V, 85 C). The range gives the least and greatest value over the corners and the temperatures each row names.

| figure | limit | result | where the worst case is |
|---|---|---|---|
| VREF at code 0, tt | 0.594 to 0.606 V | 0.6004 V | tt |
| VREF at code 0, every corner | 0.582 to 0.618 V | 0.5962 to 0.6032 V | fast_hot |
| IBIAS, tt | 0.95 to 1.05 uA | 1.026 uA | tt |
| supply current, tt, from a transient | at most 12 uA | 6.09 uA | tt |
| sigma(VREF)/VREF, 30 mismatch samples | at most 2 % | 1.27 % | tt |
| drift, box method, 1.2 V | at most 75 ppm/C | 12.5 to 34.9 ppm/C | fast_hot |
| line regulation, 1.08 to 1.32 V, at -40 and 85 C | at most 2 mV | 0.43 to 0.74 mV | fast_hot at 85 C |
| supply rejection at 10 kHz | at least 34 dB | 44.2 to 46.6 dB | slow_cold |
| loop phase margin | at least 55 deg | 63.0 to 83.2 deg | fast_hot |
| start-up from a 10 us ramp | at most 50 us | 5.6 to 18.8 us | slow_cold at 85 C |
| VREF after start-up | 0.582 to 0.618 V | 0.5962 to 0.6034 V | fast_hot |
| drift over the mismatch run (stretch) | at most 100 ppm/C | 7.0 to 130.7 ppm/C, missed | tt, sample 7 |
| IBIAS drift (stretch) | at most 300 ppm/C | 141 to 183 ppm/C | fast_hot |

Rows of the project's own configuration, from the same run:

| figure | limit | result |
|---|---|---|
| start from en on a settled supply, codes 0000 and 1111 | at most 50 us | 7.2 to 21.4 us |
| VREF after the en start | 0.52 to 0.68 V | 0.558 to 0.637 V |
| VREF after a 1 ms ramp with a 2.1 mV amplifier offset of either sign | 0.5 to 0.7 V | 0.571 to 0.628 V |
| start-up at code 1111, -40 C, 30 mismatch samples | 0.52 to 0.68 V | 0.615 to 0.648 V |
| supply current with en low, 85 C | at most 50 nA | 2.1 to 10.7 nA |
| closed trim switches at pins 0000 | at most 300 Ohm | 62 to 214 Ohm |
| starter release threshold | 0.37 to 0.545 V | 0.384 to 0.530 V |

The stretch row on drift over the mismatch run is missed: sample 7 has a straight slope of -78 uV/K, the tilt that a bipolar and amplifier mismatch leaves in the PTAT to VBE balance, and three more lie between 71 and 92 ppm/C. Trim corrects the level, not the slope. An earlier run of the same netlist, whose testbench placed its load devices after the reference and so drew the mismatch in another order, gave 1.39 % spread and 68.3 ppm/C worst drift, so the 30-sample figures move by that much with the draw.

The real-number model, the trim register and the drawn core are not built yet. signoff/pending lists them with every other open item.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | high runs the reference, low holds every branch off |
| t3..t0 | in | trim code c + 8 in offset binary, so 1000 is code 0, from -8 to +7 |
| vref | out | 0.600 V at code 0, unbuffered (about 600 kOhm), at most 2 pF and one gate |
| ibias | out | 1.0 uA sourced into the next stage's NMOS mirror |

## Use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), python3 with numpy, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job runs the operating-point testbench at tt and prints VREF, IBIAS and the supply current:

    make op

The tests (the measurement code and the netlist checks) run with:

    make test

`make signoff` runs the whole sign-off configuration, as CI does in `.ci/run`. The whole of `.ci/run` took about 14 minutes on 8 cores.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block: sbgr_core (typed out by gen_core.py), sbgr_amp, sbgr_start, sbgr_out, and the top sbgr |
| benches/ | ngspice testbenches, one a figure group, and the shared fixture |
| measure/ | the Python code that turns testbench data into figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and the netlists, the test cases and the planted faults |
| doc/ | the design review table and design notes |
