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

Every figure below comes from `signoff run signoff/sbgr.toml --release` on commit 914429d, run on a clean clone. It ended SIGNOFF PASS. Later commits change documents and tests, the model testbench's runs at codes -8 and +7, the layout script's temporary folder and the order of CI's sign-off runs, and no row's figure. The rows ran with sbgr_core drawn and extracted (capacitance only) and the other three blocks as schematics, at the corners tt (1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, -40 C) and fast_hot (ff, bcs, 1.32 V, 85 C). signoff marks these rows "on the schematic" because three of the four blocks have no layout. The mismatch rows ran 30 fixed-seed samples at tt. The range gives the least and greatest value over the corners and the temperatures each row names. The datasheet (doc/datasheet.md) gives the same run in full, with its curves.

| figure | limit | result | worst case |
|---|---|---|---|
| VREF at code 0, tt | 0.594 to 0.606 V | 0.6017 V | tt |
| VREF at code 0, every corner | 0.582 to 0.618 V | 0.5992 to 0.6040 V | slow_cold |
| IBIAS, tt | 0.95 to 1.05 uA | 1.028 uA | tt |
| supply current, tt, from a transient | at most 12 uA | 6.03 uA | tt |
| sigma(VREF)/VREF, 30 mismatch samples | at most 2 % | 1.26 % | tt |
| drift, box method, 1.2 V | at most 75 ppm/C | 6.8 to 23.6 ppm/C | slow_cold |
| line regulation, 1.08 to 1.32 V, at -40 and 85 C | at most 2 mV | 0.36 to 0.70 mV | fast_hot at 85 C |
| supply rejection at 10 kHz | at least 34 dB | 44.0 to 45.7 dB | slow_cold |
| loop phase margin | at least 55 deg | 63.6 to 83.9 deg | fast_hot |
| start-up from a 10 us ramp | at most 50 us | 7.4 to 22.1 us | slow_cold at 85 C |
| VREF after start-up | 0.582 to 0.618 V | 0.5992 to 0.6052 V | slow_cold at 85 C |
| model against transistors, VREF, -40 to 85 C | at most 3 mV | 0.15 to 0.46 mV | fast_hot |
| trim register testbench, failures | 0 | 0 | |
| trim register reset test, outputs left x or z | 0 | 0 | |
| trim register, routed, worst slack at the slow corner | at least 0 ns | 0.425 ns (hold) | |
| trim register, routed, worst slack at the fast corner | at least 0 ns | 0.148 ns (hold) | |
| trim register, routing, antenna and DRC violations | 0 | 0 | |
| drift over the mismatch run (stretch) | at most 100 ppm/C | 3.7 to 77.8 ppm/C | tt, sample 13 |
| IBIAS drift (stretch) | at most 300 ppm/C | 130 to 156 ppm/C | fast_hot |

Rows of the project's own, from the same run:

| figure | limit | result |
|---|---|---|
| start from en on a settled supply, codes 0000 and 1111 | at most 50 us | 8.6 to 24.8 us |
| VREF after the en start | 0.52 to 0.68 V | 0.561 to 0.638 V |
| VREF after a 1 ms ramp with a 2.1 mV amplifier offset of either sign | 0.5 to 0.7 V | 0.573 to 0.631 V |
| start-up at code 1111, -40 C, 30 mismatch samples | 0.52 to 0.68 V | 0.620 to 0.648 V |
| supply current with en low, 85 C | at most 50 nA | 2.1 to 10.6 nA |
| closed trim switches at pins 0000 | at most 300 Ohm | 62 to 214 Ohm |
| starter release threshold | 0.37 to 0.545 V | 0.384 to 0.530 V |
| trim step between adjacent codes, tt | 0.7 to 0.9 % | 0.787 to 0.802 % |
| supply rejection at 3, 10 and 30 kHz, tt | at least 34 dB | 36.4 dB at 30 kHz |
| the model's VREF at code 0, 27 C, tt | 0.594 to 0.606 V | 0.6017 V |
| the model's IBIAS against the transistors, -40 to 85 C | at most 0.5 % | 0.022 to 0.033 % |

The run also planted the five faults of signoff/sbgr.toml in copies of the project, and each was caught by its row: the starter's injector left open (en_start_final), the trim register's reset at code -8 (logic_bench), the model's temperature held at 27 C (model_ibias), and R0 one unit short in the counts that the netlist and the layout share (vref_typical, and model_vref through the model's own parameters).

The drawn core (signoff/sbgr_core.toml, kind analog) ended SIGNOFF PASS in its own `--release` run on the same commit: zero DRC errors in the PDK's KLayout deck, an LVS match, extraction, VREF at code 0 with the core extracted of 0.5992 to 0.6040 V at every corner (limit 0.582 to 0.618 V), and the layout fault caught by LVS. The project's own measurement of two PDK rules gives a worst LU.b distance of 3.45 um (limit 20 um) and no wide-metal spacing violation, and the centroid offsets of the matched groups are at most 0.019 um (limit 0.1 um). The core is 146.9 by 320.8 um.

![sbgr_core](doc/sbgr_core_layout.png)

## Open items

signoff/pending holds what is not met, and `signoff run` prints it:

| key | reason |
|---|---|
| start_release_skewed | the starter releases at 0.554 V at sf, -40 C, 1.32 V and at 0.354 V at fs, 85 C, 1.08 V, outside its 0.37 to 0.545 V window, while the whole reference still starts there (doc/crossings.md); no sign-off corner holds these crossings |

The analysis in doc/notes/starter.md shows that no sizing of the present stacked-NMOS inverter fits the window at the skewed corners, because the skew shifts its threshold by as much as the window allows. A detector made of two matched NMOS comparing vref with a fraction of vdd would remove that term, and it has not been designed.

Targets above the limits that are missed: the 65 degree phase margin at fast_hot (63.6 deg), the 45 dB rejection at slow_cold (44.0 dB), and the 1.0 % spread (1.26 % here). doc/notes/loop_margins.md and doc/notes/drift_mismatch.md record the attempts. The model's agreement target of 1 mV is met.

## Use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), KLayout with its Python module (`$PYTHON_EXE`, default /opt/eda/bin/python3), Magic and Netgen for the extraction, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, default /opt/orfs/flow) for the trim register, python3 with numpy, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. `make test` installs pytest, klayout and matplotlib with pip where they are missing.

The main job draws the core and runs the operating-point testbench at tt with the core extracted, and prints VREF, IBIAS and the supply current:

    make op

The tests (the measurement code, the model bench's reader and fits, the model itself, the logic bench script, the flow's report reader, the datasheet and crossings scripts, the rule script and the netlists) run with:

    make test

`make signoff` runs the three sign-off configurations, as CI does in `.ci/run`, and `make datasheet` then draws doc/plots/ from that run. `make logic` runs the trim register's testbench and reset test in Icarus, `make flow` the register's OpenROAD flow (about a minute), `make layout` writes build/layout/sbgr_core.gds, `make layout-png` the layout plot, `make skew` the crossed corners of signoff/sbgr_skew.toml followed by doc/crossings.md from that run's table, and `make mismatch-groups` the mismatch decomposition.

The model (model/sbgr_model.sv) takes its parameters from a file named by `+sbgr_params=FILE`. The model testbench of the sign-off writes one for each corner as build/signoff/sbgr/spec/model/CORNER/params.txt. Its ports and parameters are listed in the datasheet.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block: sbgr_core (typed out by gen_core.py), sbgr_amp, sbgr_start, sbgr_out, and the top sbgr |
| layout/ | the KLayout script of the drawn core, its plot, and the own LU.b and wide-metal measurement |
| benches/ | ngspice testbenches, one a figure group, the shared fixture and the mismatch decomposition, and in benches/logic the Icarus testbenches of the trim register with their script |
| rtl/ | the trim register sbgr_trim |
| model/ | the real-number model sbgr_model |
| measure/ | the Python code that turns testbench data into figures |
| flow/ | the OpenROAD flow of the trim register, its constraints and the code that reads its reports |
| signoff/ | the sign-off configurations of the whole reference, of the drawn core and of the crossed corners, the locked limits and the pending list |
| tests/ | tests of the measurement code, the rule script and the netlists, the test cases and the planted faults |
| doc/ | the design review table, design notes, the corner crossings and the datasheet plots with their generators, and the layout plot |
