# Real-number model

model/sbgr_model.sv evaluates the core's equations in Icarus Verilog. Its 25 parameters are written by the model bench (benches/model.py) at each corner from block simulations of the netlists that signoff simulates, so the core is the extracted one. The whole circuit is then run over the same temperatures only to be compared with the model. Its points over temperature, supply and code are settled as in the drift testbench (doc/notes/drift_testbench.md).

## Equations

With T in kelvin, T0 = 300.15 K and x = T - T0:

    VBE1 = VG0 - (VG0 - VBE0) T/T0 - eta VT ln(T/T0)
    dVBE = nf VT ln(Q2/Q1) + d1 x + d2 x^2
    Ru   = Ru0 (1 + tc1 x + tc2 x^2)
    I    = VBE1/(N1 Ru) + dVBE/(N0 Ru) - delta (1/(N0 Ru) + 1/(N1 Ru) + nf VT/(N0 Ru N1 Ru Iq))
    VREF = I N2 Ru (1 - lambda VBE1) / (1 - lambda I N2 Ru) + line (vdd - 1.2 V)
    IBIAS = I (1 + lambda (Vpin - VBE1))

delta = (Vos + Vos' x)/a is the amplifier's input offset referred to va and vb through the tap ratio a, and Iq = dVBE/(N0 Ru) is the bipolar branch current. The trim code c scales VREF by (N2 + c)/N2.

## Block simulations

| parameters | block simulation |
|---|---|
| vg0, vbe0, eta | one Q1 unit, diode-connected, at its own current at each of seven temperatures |
| nf, dvbe_1, dvbe_2 | the same, with one Q2 unit at its own current |
| r_unit, r_tc1, r_tc2 | one rppd unit at 10 mV |
| n_r1, n_r0, n_r2, tap | unit counts and the tap ratio solved from the resistor network of the netlist's sbgr_core |
| lambda_0, lambda_1, v_bias_pin, v_bias_pin_tc | one core PMOS half at VBE1 and at VREF, and two halves into the bench's bias load, gates swept |
| offset, offset_tc | sbgr_amp alone, inputs at the tap voltage, bias and output at the gate voltage of the PMOS sweep |
| line | the whole circuit at 1.08 and 1.32 V, at the corner's temperature |
| t_start | the whole circuit's start-up from a 10 us ramp at the corner's supply and temperature |

The bipolar currents come from the equations themselves. The bench starts every branch at 0.46 uA, solves Iq = dVBE/(N0 Ru) from the two units' VBE and repeats until Iq moves by less than 10 ppm, which takes three runs.

## First comparison

Without the offset term, the model at tt read 0.72 mV high at -40 C and 1.72 mV high at 85 C, and its IBIAS 0.15 to 0.27 % high. The whole circuit at tt holds ta - tb at 74, 102 and 128 uV at -40, 27 and 85 C. This is the amplifier's systematic offset, left by the mirror-load VDS difference (doc/notes/hot_drift.md), and 5.85/a times it is 0.87, 1.20 and 1.50 mV of VREF, which is the model's error. The fix is a block simulation of sbgr_amp at its operating point. It gives 102.8 uV at 27 C, and the model then agrees within 0.22 mV at tt and 0.15 mV at slow_cold.

## Trap

ngspice's echo of a vector prints six significant digits whatever numdgt says, which is 1 uV at 0.6 V and 20 ppm of the bipolar current in the iteration above. The block simulations print their values with `print` under `set numdgt=10` instead.

ngspice's `reset` takes the temperature back to the deck's `.temp`, which is the corner's. The model testbench's runs at codes -8 and +7 followed `alterparam` and `reset`, so at slow_cold and fast_hot they ran at the corner's temperature rather than 27 C, and the printed trim_error_mv compared the model at 27 C with the transistors at -40 or 85 C (1.77 mV at slow_cold in the release run of commit 914429d). The temperature is now set again after every reset, and the same check at slow_cold gives 0.41 mV. No row reads that figure, and the line runs were at the corner's temperature by design, so no row changed.
