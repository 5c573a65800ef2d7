# sbgr: 0.60 V sub-bandgap reference with 1 uA bias output

## Description

sbgr is a voltage reference of 0.600 V with a 1.0 uA bias-current output, built on IHP SG13G2 for the ADC and analog front end of a wearable ECG and PPG chip. It runs from the 1.2 V core rail (1.08 to 1.32 V) over -40 to 85 C and draws about 6 uA.

VREF lies below the silicon bandgap because the core divides currents rather than adding voltages. Two matched PMOS sources feed node va, which carries 16 diode-connected npn13G2 units and a resistor divider R1, and node vb, which carries R0 in series with 128 units and an equal divider. The amplifier holds the divider taps equal, so each branch carries

    I = VBE1/R1 + dVBE/R0

with dVBE the difference of the two units' VBE at an area ratio of 8. A third source copies I into R2, so VREF = (R2/R1) (VBE1 + (R1/R0) dVBE), and a fourth copies it to the ibias pin. Every resistor is built from one rppd unit, so the ratios are unit counts (R1 218, R0 25 and R2 125 units) and the sheet resistance cancels in VREF. IBIAS follows the unit's temperature coefficient and falls by about 150 ppm/C.

```
 vdd ──┬───────────────┬────────┬────────┬────────┬──────────────┐
   sbgr_amp           MP1      MP2      MP3      MP4         sbgr_start
   folded PMOS pair,   │  gate ─┴────────┴────────┘              │ senses a replica
   PMOS output ────────┘   │va     │vb       │vref    └─► ibias   │ of the core current,
      ▲      ▲          Q1 x16  R0+Q2 x128   R2 ─ s3..s0          │ pulls gate low and
      │ta    │tb         R1a/b    R1a/b       │                   │ holds o1 until released
      └──────┴────────── divider taps        sbgr_out: trim switches from t3..t0
```

| block | contents |
|---|---|
| sbgr_core | MP1 to MP4 with dummies, Q1 (16 units) and Q2 (128 units), R0, both dividers, R2 with its four trim segments; drawn and extracted |
| sbgr_amp | PMOS input pair folded into NMOS sinks with a PMOS mirror load, PMOS common-source output, Miller capacitor with a nulling resistor, bias from the core's gate node, a replica of the output stage that holds o1 during start-up |
| sbgr_start | replicas of a core source into rppd compared with a quarter of vdd, an injector on the gate node that fades near the trip point, holdb for the amplifier |
| sbgr_out | thick-oxide switches across the R2 segments of 8, 4, 2 and 1 units, and their drivers |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | high runs the reference, low holds every branch off |
| t3..t0 | in | trim code c + 8 in offset binary, so 1000 is code 0 |
| vref | out | 0.600 V at code 0, unbuffered, about 600 kOhm |
| ibias | out | 1.0 uA sourced into the next stage's NMOS mirror |

## Operating conditions

| condition | least | greatest | unit |
|---|---|---|---|
| supply vdd | 1.08 | 1.32 | V |
| temperature | -40 | 85 | C |
| load on vref | | 2 pF and one MOS gate | |
| load on ibias | NMOS diode of the next stage's mirror | | |
| supply ramp | 10 us from 0 V | | |

VREF must be buffered before any resistive load. The ADC must not use VREF before the start-up time has passed. During a wake-up with 2 pF on vref and without mismatch, VREF rises at most 4.7 % above its final value and IBIAS stays below 1.35 uA, while with less capacitance on vref, or with mismatch, the peak rises above 4.7 % at fast_hot (Start-up and power-down).

## Electrical characteristics

The figures come from the `.ci/run` of commit 55c9339 on a clean clone, in which every configuration ended SIGNOFF PASS. sbgr_core was drawn and extracted (capacitance only) and sbgr_amp, sbgr_start and sbgr_out were simulated as schematics. Least and greatest are taken over the corners tt (1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, -40 C) and fast_hot (ff, bcs, 1.32 V, 85 C) and over the temperatures or codes each row names. Typical is the tt figure. Transistors means the whole circuit with the core extracted, and model means the real-number model with parameters from block simulations in the same run.

| parameter | condition | least | typical | greatest | unit | limit | from |
|---|---|---|---|---|---|---|---|
| VREF | code 0, each corner at its own supply and temperature | 0.5990 | 0.6015 | 0.6038 | V | 0.582 to 0.618; 0.594 to 0.606 at tt | transistors |
| IBIAS | into the NMOS diode load, 1.2 V, -40 to 85 C | 0.931 | 1.028 | 1.146 | uA | 0.95 to 1.05 at tt, 27 C | transistors |
| supply current | 1.2 V, 27 C, bias output loaded | | 6.22 | | uA | at most 12 | transistors |
| supply current, en low | 85 C | 0.0025 | 0.0055 | 0.0157 | uA | at most 0.05 | transistors |
| VREF spread, sigma/mean | 30 mismatch samples, tt | | 1.36 | | % | at most 2 | transistors |
| VREF drift, box method | -40 to 85 C, 1.2 V | 7.1 | 7.1 | 23.6 | ppm/C | at most 75 | transistors |
| VREF drift over mismatch | 30 samples, tt | 5.0 | | 69.2 | ppm/C | at most 100 (stretch) | transistors |
| IBIAS drift, box method | -40 to 85 C, 1.2 V | 130 | 147 | 160 | ppm/C | at most 300 (stretch) | transistors |
| line regulation | 1.08 to 1.32 V, at -40 and 85 C | 0.34 | 0.37 to 0.63 | 0.70 | mV | at most 2 | transistors |
| supply rejection | 10 kHz | 43.6 | 46.0 | 46.9 | dB | at least 34 | transistors |
| supply rejection | 3, 10 and 30 kHz, worst | | 36.8 | | dB | at least 34 | transistors |
| supply rejection | 100 kHz, 300 kHz, 1 MHz | | 29.3, 29.5, 31.5 | | dB | | transistors |
| loop phase margin | | 63.8 | 69.3 | 80.8 | deg | at least 55 | transistors |
| loop unity-gain frequency | | 58.7 | 63.9 | 75.3 | kHz | | transistors |
| start-up time | 10 us ramp, from vdd at 1.08 V to VREF within 1 %, at -40 and 85 C, without mismatch; the cases that fail are in Start-up and power-down | 12.5 | 16.9 to 18.2 | 27.1 | us | at most 50 | transistors |
| VREF peak above its final value | 10 us ramp and en step, pins 0000 and 1111, at -40 and 85 C, and at the five crossed corners | 0.27 | | 4.62 | % | at most 10 | transistors |
| IBIAS peak | as above | 0.96 | | 1.34 | uA | at most 2.0 | transistors |
| start time from en | settled supply, codes -8 and +7, at -40 and 85 C, without mismatch; the cases that fail are in Start-up and power-down | 12.5 | 16.1 to 20.6 | 25.7 | us | at most 50 | transistors |
| starter release | VREF of the core when the injector lets go, at -40 and 85 C, 1.08 and 1.32 V | 0.403 | 0.407 to 0.508 | 0.516 | V | 0.37 to 0.545 | transistors |
| starter current after release | at VREF = 0.6 V | 0.094 | 0.105 to 0.123 | 0.139 | uA | at most 0.2 | transistors |
| injector current | gate net held, core nearly off, -40 C, 1.08 V | 1.56 | 1.81 | 2.09 | uA | at least 0.5 | transistors |
| trim step | adjacent codes, tt | 0.787 | | 0.803 | % of VREF0 | 0.7 to 0.9 | transistors |
| trim reach | codes -8 and +7, tt | -6.35 | | +5.54 | % of VREF0 | | transistors |
| closed trim switches | pins 0000, at -40 and 85 C, 1.08 and 1.32 V | 62 | 72 to 173 | 214 | Ohm | at most 300 | transistors |
| model VREF | code 0, 1.2 V, 27 C | | 0.6015 | | V | 0.594 to 0.606 at tt | model |
| model VREF against transistors | largest difference, -40 to 85 C, 1.2 V, code 0 | 0.15 | 0.16 | 0.19 | mV | at most 3 | model and transistors |
| model IBIAS against transistors | largest difference, -40 to 85 C, 1.2 V | 0.024 | 0.026 | 0.033 | % | at most 0.5 | model and transistors |

## Typical curves

The plots are drawn by `make datasheet` (doc/datasheet.py) from one run. Those below come from the same CI run, and doc/plots/figures.md lists its run folder and the key numbers of every curve.

![VREF against temperature](plots/vref_temperature.png)
![VREF against temperature over mismatch](plots/vref_temperature_mismatch.png)
![IBIAS against temperature](plots/ibias_temperature.png)
![VREF against supply](plots/vref_supply.png)
![start-up](plots/startup.png)
![wake-up](plots/wakeup.png)
![supply rejection](plots/psrr_frequency.png)
![loop gain](plots/loop_gain.png)
![trim transfer](plots/trim.png)
![model against transistors](plots/model.png)

## Trim

R2 is 125 units at code 0, with 117 fixed from vref to s3 and segments of 8, 4, 2 and 1 units through s2, s1 and s0 to vss. A segment is shorted by a thick-oxide NMOS switch when its pin is 0, so VREF = VREF0 (125 + c)/125, which is 0.8 % a code from -6.4 % to +5.6 %. The closed switches add at most 214 Ohm (pins 0000, ss, 85 C, 1.08 V) to the roughly 590 kOhm of R2. Pins 1000 give code 0 and the pins must be driven from the same supply as vdd. Because IBIAS is taken from MP4 and not from R2, the trim code does not move it.

| pins t3..t0 | code c | VREF / VREF0 |
|---|---|---|
| 0000 | -8 | 0.936 |
| 0111 | -1 | 0.992 |
| 1000 | 0 | 1 |
| 1001 | +1 | 1.008 |
| 1111 | +7 | 1.056 |

## Start-up and power-down

With en high, the reference starts from a supply ramp. The starter replicates the core current with copies of a core source into rppd resistors and compares it with a quarter of vdd from four matched PMOS diodes. Below the trip point it sinks current from the gate node of the PMOS sources, fading as the current approaches the trip point, and holds the amplifier's o1 on a replica of the output stage, so the output device already carries its running current when the starter lets go. About 1 us after the release the amplifier takes over. The release lies at about 0.38 x vdd expressed as VREF at code 0. After the release the starter draws about 0.1 uA. Raising en on a settled supply starts the reference in the same way, and with en low every branch is off. At slow_cold over mismatch (pins 1000, -40 C, core extracted) the reference can rest in a partial state after the starter lets go and does not start: after the supply ramp 4 of 30 samples had not started when signoff's 30-minute limit stopped their runs, and after en rises on a settled supply samples 4 and 5 of the same 30 had not started when that limit stopped theirs (the runs of four more samples were stopped unfinished). With ff transistors and wcs passives at -40 C and 1.32 V the start-up takes 50.6 to 53.8 us at pins 0000, 1000 and 1111, above the specification's 50 us. These runs are recorded in doc/notes/partial_state.md and stand in the README's Open items.

A wake-up from the 10 us supply ramp or from en on a settled supply, with 2 pF and one MOS gate on vref and without mismatch, takes VREF to at most 4.7 % above its final value and IBIAS to at most 1.35 uA at every sign-off corner and crossed corner at -40 and 85 C with pins 0000 and 1111 (the `.ci/run` of commit 55c9339, core extracted), while with less capacitance on vref, or with mismatch, the peak rises above 4.7 % at fast_hot (after the ramp at 85 C, 5.95 % at pins 0000 with the gate alone on vref, and up to 4.82 % over 10 mismatch samples at pins 1000 with 2 pF, in hand runs of the start-up testbench with the core extracted). The wake-up plot shows VREF and IBIAS after the supply ramp at slow_cold, -40 C and fast_hot, 85 C, pins 0000 and 1111. In hand runs at slow_cold and -40 C the starter re-armed once after its first release before the loop held (doc/notes/wake_up.md).

## Drawn core

![sbgr_core](sbgr_core_layout.png)

sbgr_core is drawn by layout/sbgr_core.py with the PDK's PCells and measures 146.9 by 320.8 um. The 12 by 12 npn13G2 array holds Q1's 16 units in common centroid among Q2's 128 with a ring of dummies. MP1 to MP4 sit in one row in two halves each with end dummies, and the rppd units form one array with the four half-dividers on one centroid. signoff/sbgr_core.toml checks the drawn core with the PDK's DRC and LVS, extracts it and simulates VREF with it at every corner. In the CI run of 55c9339 it ended SIGNOFF PASS: no DRC error in the PDK's KLayout deck, an LVS match, VREF at code 0 of 0.5990 to 0.6038 V with the core extracted (limit 0.582 to 0.618 V), a worst LU.b distance of 3.45 um (limit 20 um) and no wide-metal spacing violation by the project's own measurement, and centroid offsets of at most 0.019 um (limit 0.1 um).

## Real-number model

model/sbgr_model.sv is a real-number model of sbgr for the chip's simulations in Icarus Verilog 13 (`iverilog -g2012`). It evaluates the core's equations at the temperature and supply on its real inputs and gives VREF and IBIAS as reals. Both stay at zero while en is low or vdd is below vdd_on, and take their value t_start after both have become good. The trim code scales VREF by (125 + c)/125 and leaves IBIAS as it is, as in the circuit, where the trim switches sit in R2 only.

| port | type | unit | function |
|---|---|---|---|
| vdd | input real | V | supply |
| temp_c | input real | C | junction temperature |
| en | input logic | | enable, as the pin |
| t3, t2, t1, t0 | input logic | | trim pins, offset binary; an unknown pin gives zero outputs |
| vref | output real | V | reference voltage |
| ibias | output real | A | bias current |

The model reads its 25 parameters from a text file of name and value pairs, named by the plusarg `+sbgr_params=FILE`, and stops with a fatal error on a missing, unknown or unreadable entry. The model testbench of the sign-off writes one such file at each corner (params.txt in its run folder), and a chip simulation should use the file of its own corner. The equations and the block simulation behind each parameter are described in doc/notes/model.md.

| parameter | unit | meaning |
|---|---|---|
| t_ref | K | reference temperature of the fits, 300.15 K |
| vg0, vbe0, eta | V, V, - | VBE of a Q1 unit at its own current, VG0 - (VG0 - VBE0) T/T0 - eta VT ln(T/T0) |
| nf, area_ratio, dvbe_1, dvbe_2 | -, -, V/K, V/K² | VBE difference, nf VT ln(area_ratio) plus a quadratic departure |
| r_unit, r_tc1, r_tc2 | Ohm, 1/K, 1/K² | one rppd unit and its temperature coefficients |
| n_r1, n_r0, n_r2 | units | R1, R0 and R2 at code 0, from the extracted core's resistor network |
| tap | - | divider tap as a share of va |
| offset, offset_tc | V, V/K | amplifier input offset at its operating point |
| lambda_0, lambda_1 | 1/V, 1/V/K | drain-voltage coefficient of the core's PMOS sources |
| v_bias_pin, v_bias_pin_tc | V, V/K | ibias pin voltage under the next stage's NMOS diode |
| vdd_ref, line | V, V/V | supply of the temperature sweep and the line sensitivity around it |
| vdd_on, t_start | V, us | supply above which the reference runs, and the start-up delay |

## Trim register

sbgr_trim (rtl/sbgr_trim.sv) holds the trim code and drives t3..t0. While load is high, the rising edge of clk loads trim_in, a two's complement code from -8 to +7. rst_n low clears the code to 0 (pins 1000) without a clock edge. One register drives all four pins, so they change together on one edge and VREF never passes through an intermediate code.

| port | direction | function |
|---|---|---|
| clk | in | load clock, up to 50 MHz |
| rst_n | in | asynchronous reset to code 0, active low |
| load | in | high loads trim_in on the next rising edge of clk |
| trim_in[3:0] | in | trim code, two's complement |
| t3..t0 | out | code + 8 in offset binary, to the pins of sbgr |

The register is synthesised and routed by the OpenROAD flow of the PDK's standard cells (flow/), with a 20 ns clock and the input and output delays below, on a 60 by 60 um die. The flow's timing is judged at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5 % derate.

| constraint | value |
|---|---|
| clock period | 20 ns |
| input delay of rst_n, load, trim_in | 0.5 to 8.0 ns after clk |
| output delay of t3..t0 | 0 to 4.0 ns, 10 fF load |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |

In the CI run of 55c9339 the routed register had a worst slack of 0.425 ns at the slow corner and 0.148 ns at the fast corner, both from hold, and no routing, antenna and DRC violations. The density and fill rules of the flow's KLayout deck are left out of that count, because the block carries no fill of its own and they are judged on the chip after its fill. The flow's own LVS was not run.

### Verification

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
