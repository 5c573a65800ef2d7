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

Every figure below comes from the `.ci/run` of commit d479c71 on a clean clone of this repository, which took 23.5 minutes on 8 cores (an earlier run of commit b255323, with the same circuits and testbenches, gave the same figures). The rows of signoff/sbgr.toml ran with sbgr_core drawn and extracted (capacitance only) and the other three blocks as schematics, at the corners tt (1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, -40 C) and fast_hot (ff, bcs, 1.32 V, 85 C). signoff marks these rows "on the schematic" because three of the four blocks have no layout. The mismatch rows ran 30 fixed-seed samples at tt on the same netlists. The range gives the least and greatest value over the corners and the temperatures each row names.

| figure | limit | result | where the worst case is |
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

The drawn core (signoff/sbgr_core.toml, kind analog) ends SIGNOFF PASS in the same run: zero DRC errors in the kit's KLayout deck, an LVS match of 747 devices, extraction, VREF at code 0 with the core extracted of 0.5992 to 0.6040 V at every corner (limit 0.582 to 0.618 V), and the layout fault caught by LVS. The project's own measurement of two kit rules gives a worst LU.b distance of 3.45 um (limit 20 um) and no wide-metal spacing violation, and the centroid offsets of the matched groups are at most 0.019 um (limit 0.1 um). The core is 146.9 by 320.8 um.

![sbgr_core](doc/sbgr_core_layout.png)

Targets above the limits that are missed: the 65 degree phase margin at fast_hot (63.6 deg), the 45 dB rejection at slow_cold (44.0 dB), and the 1.0 % spread (1.26 % here; 1.04 % on the schematic in the proxy runs of doc/notes/drift_mismatch.md, whose draws differ). doc/notes/loop_margins.md and doc/notes/drift_mismatch.md record the attempts.

The corner crossings (ss cold at 1.32 V, ss and ff hot at 1.08 V, ff cold at 1.08 V, sf and fs at every temperature and supply end, and the passive extremes against both transistor extremes) are run by `make crossings` outside CI and recorded in doc/crossings.md. The starter's release leaves its window at sf, -40 C, 1.32 V and at fs, 85 C, 1.08 V, while the whole reference still starts there. This stands in signoff/pending.

During start-up VREF overshoots towards the supply (up to 1.25 V at fast_hot) before it settles, so the ADC must not use VREF before the start-up time has passed (doc/notes/starter.md).

The trim register with its logic testbench and its OpenROAD flow is built (see Trim register below). The real-number model is described below.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | high runs the reference, low holds every branch off |
| t3..t0 | in | trim code c + 8 in offset binary, so 1000 is code 0, from -8 to +7 |
| vref | out | 0.600 V at code 0, unbuffered (about 600 kOhm), at most 2 pF and one gate |
| ibias | out | 1.0 uA sourced into the next stage's NMOS mirror |

## Trim register

The trim register sbgr_trim (rtl/sbgr_trim.sv) holds the trim code and drives t3..t0. While load is high, the rising edge of clk loads trim_in, a two's complement code from -8 to +7. rst_n clears the code to 0 (pins 1000) without a clock edge. One register drives all four pins, so they change together on one edge.

| port | direction | function |
|---|---|---|
| clk | in | load clock |
| rst_n | in | asynchronous reset to code 0, active low |
| load | in | high loads trim_in on the next rising edge of clk |
| trim_in[3:0] | in | trim code, two's complement |
| t3..t0 | out | code + 8 in offset binary, to the pins of sbgr |

The self-checking testbench benches/logic/sbgr_trim_tb.sv runs the register with the real-number model at 1.2 V and 27 C and a 50 MHz clock, on the hand-written parameter set described in tests/cases/README.md. It makes 102 checks and counts the failures:

| check | pass condition |
|---|---|
| power-on reset | pins 1000, VREF zero until the start-up delay and then within 1 uV of the model's code-0 value |
| every code, loaded in a fixed unsorted order | pins at code + 8, VREF within 1 uV of VREF0 (125 + c) / 125, and the moving pins change once, on the loading edge |
| monotonic | VREF rises from every code to the next |
| hold | with load low, a new trim_in moves neither the pins nor VREF |
| en | VREF and IBIAS are zero at once after en falls, VREF stays zero until the start-up delay after en rises, and then returns to the held code's value |
| reset in mid-run | pins 1000 and VREF0 1 ns after rst_n falls between clock edges, and code 0 held while rst_n is low with load high |
| edges | the pins, and VREF while codes are loaded, never change away from a rising clk or falling rst_n edge |

The reset test benches/logic/sbgr_trim_reset_tb.sv holds clk, load and trim_in at x, pulses rst_n low and counts the outputs left x or z. `make logic` compiles and runs both with Icarus Verilog in build/logic, and prints `failures` and `unknowns`. signoff runs the same script as the bench logic for the rows logic_bench and logic_reset. The script stops with an error and prints no figure when a testbench fails to compile, stops on a fatal error, does not reach its end, or reports another number of checks than the script expects.

Both figures were 0 on this commit, from `make logic` and from a signoff run of the two logic rows alone. The planted fault tests/faults/trim_reset_minus8.patch, a reset to code -8 (pins 0000), gave failures = 6. signoff's fault check, run on a configuration that held only the logic bench and this fault, found it caught by logic_bench. The whole sign-off has not been run with these rows.

## Use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), KLayout with its Python module (`$PYTHON_EXE`, default /opt/eda/bin/python3), Magic and Netgen for the extraction, python3 with numpy (and matplotlib for the datasheet plots), and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job draws the core and runs the operating-point testbench at tt with the core extracted, and prints VREF, IBIAS and the supply current:

    make op

`make logic` runs the trim register's testbench and reset test, which need Icarus Verilog 13 (iverilog and vvp).

The tests (the measurement code, the netlist checks and the logic bench script) run with:

    make test

The trim register (rtl/sbgr_trim.sv) goes through the OpenROAD flow on ihp-sg13g2 with a 20 ns clock, from synthesis to GDS on a 60 by 60 um die, with:

    make flow

It writes build/flow/ and prints the worst setup or hold slack at the slow and at the fast corner, each with a 5 % derate, and the count of routing, antenna and DRC violations, less the density rules, which are judged on the chip after its fill. These are the figures of the bench flow in signoff/sbgr.toml. The run takes about a minute on two threads.

`make signoff` runs both sign-off configurations, as CI does in `.ci/run`. `make datasheet` then draws the datasheet plots into doc/plots/ from the run in build/signoff/sbgr (`RUN=folder` names another), with doc/plots/figures.md naming the run and giving the key numbers of every curve. It fails while the run holds no model testbench, unless `DATASHEET_OPTIONS=--without-model` is given. `make layout` writes build/layout/sbgr_core.gds, `make layout-png` the plot above, `make crossings` the corner crossings (about 50 minutes on 7 cores), and `make mismatch-groups` the mismatch decomposition.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block: sbgr_core (typed out by gen_core.py), sbgr_amp, sbgr_start, sbgr_out, and the top sbgr |
| layout/ | the KLayout script of the drawn core, its plot, and the own LU.b and wide-metal measurement |
| benches/ | ngspice testbenches, one a figure group, the shared fixture, the crossing run and the mismatch decomposition, and in benches/logic the Icarus testbenches of the trim register with their script |
| rtl/ | the trim register sbgr_trim |
| measure/ | the Python code that turns testbench data into figures |
| rtl/ | the trim register |
| flow/ | the OpenROAD flow of the trim register, its constraints and the code that reads its reports |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code, the rule script and the netlists, the test cases and the planted faults |
| doc/ | the design review table, design notes, the corner crossings, the layout plot, and the datasheet plots with their generator |
