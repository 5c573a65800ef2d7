# mitre-ref: sbgr, a 0.60 V sub-bandgap reference on IHP SG13G2

sbgr is a 0.600 V voltage reference with a 1.0 uA bias-current output for the ADC and analog front end of a wearable ECG and PPG chip. It runs from the 1.2 V core rail (1.08 to 1.32 V) over -40 to 85 C and draws about 6 uA. VREF is set below the silicon bandgap by current division: a current proportional to VBE and a PTAT current are summed in the core's PMOS sources, and a copy of their sum develops VREF across a resistor. A 4-bit trim moves VREF by 0.8 % a code. The matched core is drawn and extracted. A real-number SystemVerilog model for the chip's simulations and a trim register routed with OpenROAD come with it, and doc/datasheet.md is the datasheet.

```
 vdd ──┬───────────────┬────────┬────────┬────────┬──────────────┐
   sbgr_amp           MP1      MP2      MP3      MP4         sbgr_start
   folded PMOS pair,   │  gate ─┴────────┴────────┘              │ senses a replica
   PMOS output ────────┘   │va     │vb       │vref    └─► ibias   │ of the core current,
      ▲      ▲          Q1 x16  R0+Q2 x128   R2 ─ s3..s0          │ pulls gate low and
      │ta    │tb         R1a/b    R1a/b       │                   │ holds o1 until released
      └──────┴────────── divider taps        sbgr_out: trim switches from t3..t0
```

## Results

Every figure below comes from the `.ci/run` of commit 55c9339 on a clean clone beside a read-only copy of shared, with an empty HOME, which ended SIGNOFF PASS in all three configurations in 35.1 minutes on 8 cores. The `.ci/run` of e391508, with the same testbenches and circuits, gave every figure unchanged on an otherwise idle machine in 32.3 minutes and 13,498 CPU seconds (doc/notes/ci_time.md). The rows ran with sbgr_core drawn and extracted (capacitance only) and the other three blocks as schematics, at the corners tt (1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, -40 C) and fast_hot (ff, bcs, 1.32 V, 85 C); signoff marks them "on the schematic". The mismatch rows ran 30 fixed-seed samples at tt. The range gives the least and greatest value over the corners and the temperatures and codes each row names.

| figure | limit | result | worst case |
|---|---|---|---|
| VREF at code 0, tt | 0.594 to 0.606 V | 0.6015 V | tt |
| VREF at code 0, every corner | 0.582 to 0.618 V | 0.5990 to 0.6038 V | slow_cold |
| IBIAS, tt | 0.95 to 1.05 uA | 1.028 uA | tt |
| supply current, tt, from a transient | at most 12 uA | 6.22 uA | tt |
| sigma(VREF)/VREF, 30 mismatch samples | at most 2 % | 1.36 % | tt |
| drift, box method, 1.2 V | at most 75 ppm/C | 7.1 to 23.6 ppm/C | slow_cold |
| line regulation, 1.08 to 1.32 V, at -40 and 85 C | at most 2 mV | 0.34 to 0.70 mV | fast_hot at 85 C |
| supply rejection at 10 kHz | at least 34 dB | 43.6 to 46.9 dB | slow_cold |
| loop phase margin | at least 55 deg | 63.8 to 80.8 deg | fast_hot |
| start-up from a 10 us ramp, code 0, without mismatch | at most 50 us | 12.5 to 27.1 us | slow_cold at -40 C |
| VREF after start-up | 0.582 to 0.618 V | 0.5990 to 0.6049 V | slow_cold at 85 C |

Wake-up rows of the project's own, at -40 and 85 C with pins 0000 and 1111, from the same run. The crossed corners are those of signoff/sbgr_skew.toml (doc/crossings.md):

| figure | limit | target | sign-off corners | crossed corners |
|---|---|---|---|---|
| VREF peak above its final value, supply ramp | at most 10 % | 5 % | 0.34 to 4.52 % | 0.39 to 4.06 % |
| IBIAS peak, supply ramp | at most 2.0 uA | 1.5 uA | 0.96 to 1.34 uA | 1.06 to 1.20 uA |
| VREF peak above its final value, en step | at most 10 % | 5 % | 0.27 to 4.62 % | 0.39 to 4.34 % |
| IBIAS peak, en step | at most 2.0 uA | 1.5 uA | 0.96 to 1.32 uA | 1.06 to 1.19 uA |
| start from en, pins 0000 and 1111 | at most 50 us | 30 us | 12.5 to 25.7 us | 12.5 to 21.7 us |
| starter release | 0.37 to 0.545 V | | 0.403 to 0.516 V | 0.413 to 0.507 V |
| starter current after release | at most 0.2 uA | 0.1 uA | 0.094 to 0.139 uA | 0.104 to 0.126 uA |
| injector current, core nearly off, -40 C, 1.08 V | at least 0.5 uA | | 1.56 to 2.09 uA | |
| phase margin | at least 55 deg | 65 deg | 63.8 to 80.8 deg | 63.8 to 75.4 deg |

The model testbench derived its parameters again in the same run and gave an agreement with the transistors of 0.15 to 0.19 mV (limit 3 mV), a model VREF of 0.6015 V at tt and an IBIAS difference of 0.024 to 0.033 % (limit 0.5 %). VREF after the en start was 0.561 to 0.638 V (0.52 to 0.68 V). VREF after a 1 ms ramp with a 2.1 mV amplifier offset of either sign was 0.573 to 0.630 V (0.5 to 0.7 V), the start-up at code 1111 and -40 C over the 30 mismatch samples ended at 0.621 to 0.650 V (0.52 to 0.68 V), the supply current with en low at 85 C was 2.5 to 15.7 nA (at most 50 nA), and the closed trim switches 62 to 214 Ohm (at most 300 Ohm). The drift over the 30 mismatch samples was 5.0 to 69.2 ppm/C (stretch row, at most 100 ppm/C), with every sample measured, and the bias-current drift 130 to 160 ppm/C (stretch row, at most 300 ppm/C). The trim steps were 0.787 to 0.803 % (0.7 to 0.9 %), the least rejection at 3, 10 and 30 kHz 36.8 dB (at least 34 dB), and the trim register's testbench, reset test, slack (0.425 and 0.148 ns) and violations (0) met their rows. The five planted faults were each caught.

The drawn core (signoff/sbgr_core.toml, kind analog) ended SIGNOFF PASS in the same run: zero DRC errors in the PDK's KLayout deck, an LVS match, extraction, VREF at code 0 with the core extracted of 0.5990 to 0.6038 V at the three corners (0.582 to 0.618 V), the layout fault caught by LVS, a worst LU.b distance of 3.45 um (limit 20 um), no wide-metal spacing violation, and centroid offsets of at most 0.019 um (limit 0.1 um). The core is 146.9 by 320.8 um.

![sbgr_core](doc/sbgr_core_layout.png)

## Open items

Every row of the three configurations that CI runs is met in the run named above. signoff/pending holds the rows of signoff/long/sbgr_start_long.toml, which CI does not run (below).

Open, with their reasons:

- `.ci/run` took 40.8 minutes and 17,173 CPU seconds on 8 cores in the idle-machine run of b6cae3f, against the aim of 30 minutes (25 minutes as target) and 12,000 s; idle-machine runs of the same circuits and testbenches have taken 32.3 to 56.5 minutes, for a reason not found. Most of the time is the starter's switching during every power-up (doc/notes/ci_time.md).
- The start-up from a ramp can rest in a partial state: at slow_cold over the 30 mismatch samples, pins 1000, four samples had not settled when signoff's 30-minute limit stopped them, and when en rises on a settled supply over the same 30 samples (the en start that `make en-mismatch` runs) samples 4 and 5 had not started either when that limit stopped them; with ff transistors and wcs passives at -40 C and 1.32 V the start takes 50.6 to 53.8 us (limit 50 us). These cases are rows of signoff/long/sbgr_start_long.toml (`make start-long`), which CI does not run because its resting samples alone would take signoff's 30-minute limit, and they stand in signoff/pending. The cause, the attempts at mending it and why none is landed yet are in doc/notes/partial_state.md.
- The reference can also rest in a partial state after a short en pulse, the starter's re-arm threshold is set by the NMOS-to-PMOS skew rather than by design, and supply dips with a fast return drive VREF up to 23 % high when hot. No row holds these yet.
- Targets above the limits that are missed: the 65 degree phase margin at fast_hot (63.8 deg), the 45 dB rejection at slow_cold (43.6 dB), the 1.0 % spread (1.36 %), and the 0.1 uA target of the starter's current after release (0.094 to 0.139 uA). doc/notes/loop_margins.md, doc/notes/drift_mismatch.md and doc/notes/starter.md record the attempts.
- The starter's release over the 30 mismatch samples was not run for the present starter.

## Use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), KLayout with its Python module (`$PYTHON_EXE`, default /opt/eda/bin/python3), Magic and Netgen for the extraction, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, default /opt/orfs/flow) for the trim register, python3 with numpy, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. `make test` installs pytest, klayout and matplotlib with pip where they are missing.

The main job draws the core and runs the operating-point testbench at tt with the core extracted, and prints VREF, IBIAS and the supply current:

    make op

The tests (the measurement code, the judgement of settled points, the model bench's reader and fits, the model itself, the logic bench script, the flow's report reader, the datasheet, crossings and run-time scripts, the rule script and the netlists) run with:

    make test

`make signoff` runs the three sign-off configurations, as CI does in `.ci/run`, and `make datasheet` then draws doc/plots/ from that run. `.ci/run` ends with the wall and CPU time of each configuration and the wall time of every testbench run (doc/run_times.py). `make logic` runs the trim register's testbench and reset test in Icarus, `make flow` the register's OpenROAD flow (about a minute), `make layout` writes build/layout/sbgr_core.gds, `make layout-png` the layout plot, `make skew` the crossed corners of signoff/sbgr_skew.toml followed by doc/crossings.md from that run's table, `make mismatch-groups` the mismatch decomposition, `make start-long` the start-up sweeps of signoff/long/sbgr_start_long.toml that CI does not run, and `make en-mismatch` the en start over the 30 mismatch samples at slow_cold.

The model (model/sbgr_model.sv) takes its parameters from a file named by `+sbgr_params=FILE`. The model testbench of the sign-off writes one for each corner as build/signoff/sbgr/spec/model/CORNER/params.txt. Its ports and parameters are listed in the datasheet.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block: sbgr_core (typed out by gen_core.py), sbgr_amp, sbgr_start, sbgr_out, and the top sbgr |
| layout/ | the KLayout script of the drawn core, its plot, and the own LU.b and wide-metal measurement |
| benches/ | ngspice testbenches, one a figure group, the command testbenches op, drift and model with the settling code they share (simulate.py), the shared fixture and the mismatch decomposition, and in benches/logic the Icarus testbenches of the trim register with their script |
| rtl/ | the trim register sbgr_trim |
| model/ | the real-number model sbgr_model |
| measure/ | the Python code that turns testbench data into figures |
| flow/ | the OpenROAD flow of the trim register, its constraints and the code that reads its reports |
| signoff/ | the sign-off configurations of the whole reference, of the drawn core and of the crossed corners, the locked limits and the pending list |
| tests/ | tests of the measurement code, the rule script and the netlists, the test cases and the planted faults |
| doc/ | the design review table, design notes, the corner crossings and the datasheet plots with their generators, and the layout plot |
