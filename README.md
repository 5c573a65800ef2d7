# mitre-ref: sbgr, a 0.60 V sub-bandgap reference on IHP SG13G2

sbgr is a 0.600 V voltage reference with a 1.0 uA bias-current output for the ADC and analog front end of a wearable ECG and PPG chip. It runs from the 1.2 V core rail (1.08 to 1.32 V) over -40 to 85 C and draws about 6 uA. VREF is set below the silicon bandgap by current division: a current proportional to VBE and a PTAT current are summed in the core's PMOS sources, and a copy of their sum develops VREF across a resistor. A 4-bit trim moves VREF by 0.8 % a code. The matched core is drawn and extracted.

```
 vdd ──┬───────────────┬────────┬────────┬────────┬──────────────┐
   sbgr_amp           MP1      MP2      MP3      MP4         sbgr_start
   folded PMOS pair,   │  gate ─┴────────┴────────┘              │ senses vref,
   PMOS output ────────┘   │va     │vb       │vref    └─► ibias   │ pulls gate low,
      ▲      ▲          Q1 x16  R0+Q2 x128   R2 ─ s3..s0          │ holds the amplifier
      │ta    │tb         R1a/b    R1a/b       │                   │ until released
      └──────┴────────── divider taps        sbgr_out: trim switches from t3..t0
```

## Results

Every figure below comes from `signoff run signoff/sbgr.toml --release` on commit RUNCOMMIT, run on a clean clone. The rows ran with sbgr_core drawn and extracted (capacitance only) and the other three blocks as schematics, at the corners tt (1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, -40 C) and fast_hot (ff, bcs, 1.32 V, 85 C). signoff marks these rows "on the schematic" because three of the four blocks have no layout. The mismatch rows ran 30 fixed-seed samples at tt. The range gives the least and greatest value over the corners and the temperatures each row names. The datasheet (doc/datasheet.md) gives the same run in full, with its curves.

RESULTSTABLE

OWNTABLE

CORETEXT

![sbgr_core](doc/sbgr_core_layout.png)

## Open items

signoff/pending holds what is not met, and `signoff run` prints it:

PENDINGTABLE

Targets above the limits that are missed: the 65 degree phase margin at fast_hot (63.6 deg), the 45 dB rejection at slow_cold (44.0 dB), and the 1.0 % spread (1.26 % here). doc/notes/loop_margins.md and doc/notes/drift_mismatch.md record the attempts. The model's agreement target of 1 mV is met.

## Use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), KLayout with its Python module (`$PYTHON_EXE`, default /opt/eda/bin/python3), Magic and Netgen for the extraction, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, default /opt/orfs/flow) for the trim register, python3 with numpy, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. `make test` installs pytest, klayout and matplotlib with pip where they are missing.

The main job draws the core and runs the operating-point testbench at tt with the core extracted, and prints VREF, IBIAS and the supply current:

    make op

The tests (the measurement code, the model bench's reader and fits, the model itself, the logic bench script, the flow's report reader, the datasheet script, the rule script and the netlists) run with:

    make test

`make signoff` runs both sign-off configurations, as CI does in `.ci/run`, and `make datasheet` then draws doc/plots/ from that run. `make logic` runs the trim register's testbench and reset test in Icarus, `make flow` the register's OpenROAD flow (about a minute), `make layout` writes build/layout/sbgr_core.gds, `make layout-png` the layout plot, `make crossings` the corner crossings (about 50 minutes on 3 cores) and `make mismatch-groups` the mismatch decomposition.

The model (model/sbgr_model.sv) takes its parameters from a file named by `+sbgr_params=FILE`. The model testbench of the sign-off writes one for each corner as build/signoff/sbgr/spec/model/CORNER/params.txt. Its ports and parameters are listed in the datasheet.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block: sbgr_core (typed out by gen_core.py), sbgr_amp, sbgr_start, sbgr_out, and the top sbgr |
| layout/ | the KLayout script of the drawn core, its plot, and the own LU.b and wide-metal measurement |
| benches/ | ngspice testbenches, one a figure group, the shared fixture, the crossing run and the mismatch decomposition, and in benches/logic the Icarus testbenches of the trim register with their script |
| rtl/ | the trim register sbgr_trim |
| model/ | the real-number model sbgr_model |
| measure/ | the Python code that turns testbench data into figures |
| flow/ | the OpenROAD flow of the trim register, its constraints and the code that reads its reports |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code, the rule script and the netlists, the test cases and the planted faults |
| doc/ | the design review table, design notes, the corner crossings, the layout plot, and the datasheet plots with their generator |
