# Amplifier self-bias loop ate the output stage's gm

## Failure

The first amplifier netlist had its output device (xmo) at W/L = 5/10, the same inversion level as the core's PMOS sources. With the loop probed at the gate net, the phase margin came out at -1 degree at tt and -3 degrees at fast_hot, with the second pole near 30 kHz instead of the expected few hundred kHz. These were hand runs of the schematic with a stand-in starter.

## Cause

The output sink (xmno) takes its bias from nbias, which a PMOS copy of the core current (xmpb1) sets. When the gate net rises, that copy falls, the sink current falls and the gate net rises further. This positive feedback has a conductance of about (gm/I of the PMOS copy) x I_sink. It cancelled nearly all of the output device's gm, because both devices ran at the same gm/I, so the pole at the gate net (about 4.5 pF of PMOS gates) dropped by an order of magnitude.

When the probe was first moved to the output drain with the bias devices still on the amplifier's side, the return ratio at slow_cold started at -180 degrees at DC. The bias loop alone has a gain well above one there, so the amplifier seen from its own output is open-loop unstable and a phase margin read from that return ratio means little.

## Fix

The output device is now 20/2 um, in weak inversion, so its gm/I is about 2.5 times that of the bias copy and the net conductance at the gate net keeps most of gm2. The amplifier takes its bias on its own port (pbias), tied to the gate net only at the top level, so the loop bench can break the output drain alone and see both loops in one return ratio. The nulling resistor was then set to about 115 kOhm (rhigh 1/85 um), which gave a phase margin of 67, 80 and 60 degrees at tt, slow_cold and fast_hot with a gain margin of at least 11 dB. Longer resistors gave more phase margin but the gain margin at slow_cold fell to 6 dB at 150 kOhm and the loop crossed a second time at 200 kOhm.
