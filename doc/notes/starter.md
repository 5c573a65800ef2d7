# Starter

sbgr_start senses the core current through replicas of a core source and compares them with a quarter of vdd. While the current is below the trip point it sinks current from the gate net and holds holdb low, which keeps the amplifier's o1 on its output-stage replica. It never senses vref, so a capacitor on vref cannot delay it.

| port | function |
|---|---|
| vdd, vss | supply, 1.08 to 1.32 V |
| en | high runs the starter, low turns every branch off and re-arms it |
| gate | gate net of the core's PMOS sources; the replicas' gates and the injector's drain |
| holdb | low while the starter injects and for about 1 us after, high once released or disabled |

## Design

Two replicas of a core source feed rppd resistors, so their voltages track the core current times R2 over process and temperature. The fast replica (a core half, 3/12 um, behind a switch) runs only while the starter injects, into 0.90 MOhm that settles in tens of ns. The slow replica (a sixth of a core half, three 1.5/12 um in series) runs all the time into 4.5 MOhm and keeps the comparator released afterwards.

The reference is the tap of four matched PMOS diodes, each in its own well, from vdd to a switch, so it is vdd/4 while the starter injects and both the divider and the fast replica are off once it has released. The comparator (a PMOS pair, 2/8 um, with an NMOS mirror and a second gain stage) compares the selected replica with the reference. After the release the reference is pulled to vss, so the comparator stays released while the slow replica is above its offset. A collapse of the core current takes the slow replica to zero and re-arms the starter, as does en low.

The injector is the share of a low-gain PMOS pair (fast replica against the reference, 1 to 2 uA tail while injecting) mirrored onto the gate net, in series with a switch on the comparator's decision. The injection therefore fades as the core current approaches the trip point, and the comparator's delay no longer lets the current run past it. The release point follows vdd, about 0.38 x vdd expressed as VREF at code 0, so it fits the 0.37 to 0.545 V window at both supply ends. Because every threshold device is matched against its partner, the NMOS to PMOS skew of sf and fs no longer moves it.

holdb follows the release through a weak pull-up on 0.5 pF, about 1 us at tt. In that time the core nodes catch up with the current (vb lags va by the junction capacitance of the 128 Q2 units), so the amplifier's first stage takes over from a small error (doc/notes/wake_up.md).

## Requirements

| figure | condition | limit |
|---|---|---|
| release_v | VREF of the core when the injector lets go, gate net lowered by a source over 200 us | 0.37 to 0.545 V |
| idd_on_ua | the starter's own supply current at VREF = 0.6 V after the release | below 0.2 uA, target 0.1 uA |
| inject_ua | injector current just after en rises, core off | 1 uA or more |
| idd_off_na | the starter's own supply current with en low | a few nA |

benches/start_window.sp holds the gate net with a source, lowers it slowly with the extracted core, the trim switches at pins 1000 and the fixture's loads attached, and gives the starter its own supply branch.

## Results

The figures come from `signoff sim` of the start_window testbench on commit c7a4ee6, through signoff/sbgr.toml at its three corners and through signoff/sbgr_skew.toml at its five, with the core extracted and the starter as a schematic.

| transistors | passives | temp (C) | vdd (V) | release_v (V) | inject_ua | idd_on_ua | idd_off_na |
|---|---|---|---|---|---|---|---|
| tt | typical | -40 | 1.08 | 0.407 | 1.81 | 0.107 | 0.11 |
| tt | typical | -40 | 1.32 | 0.499 | 3.09 | 0.123 | 0.26 |
| tt | typical | 85 | 1.08 | 0.415 | 1.37 | 0.105 | 1.26 |
| tt | typical | 85 | 1.32 | 0.508 | 2.27 | 0.117 | 1.61 |
| ss | wcs | -40 | 1.08 | 0.403 | 1.56 | 0.096 | 0.05 |
| ss | wcs | -40 | 1.32 | 0.490 | 2.82 | 0.109 | 0.10 |
| ss | wcs | 85 | 1.08 | 0.408 | 1.17 | 0.094 | 0.34 |
| ss | wcs | 85 | 1.32 | 0.500 | 2.03 | 0.105 | 0.46 |
| ff | bcs | -40 | 1.08 | 0.414 | 2.09 | 0.122 | 0.24 |
| ff | bcs | -40 | 1.32 | 0.507 | 3.39 | 0.139 | 0.53 |
| ff | bcs | 85 | 1.08 | 0.422 | 1.58 | 0.121 | 5.83 |
| ff | bcs | 85 | 1.32 | 0.516 | 2.50 | 0.135 | 6.89 |
| sf | typical | -40 | 1.32 | 0.500 | 3.19 | 0.126 | 0.35 |
| fs | typical | 85 | 1.08 | 0.413 | 1.30 | 0.104 | 1.69 |
| ss | bcs | 85 | 1.32 | 0.507 | 2.03 | 0.121 | 0.46 |

The release spans 0.403 to 0.516 V against the window of 0.37 to 0.545 V, 33 mV from its lower edge and 29 mV from its upper one. The supply range moves it by about 90 mV and process and temperature by about 20 mV. At the skewed processes the first starter released at 0.554 and 0.354 V, and this one at 0.500 and 0.413 V. The current after release is 0.094 to 0.139 uA against the 0.2 uA limit and misses the 0.1 uA target at most corners, because the slow replica alone draws about 0.08 uA.

## Failures met and their fixes

| case | cause | fix |
|---|---|---|
| the stacked-NMOS inverter on vref released at 0.554 V at sf, -40 C, 1.32 V and at 0.354 V at fs, 85 C, 1.08 V | its load and its stack move in opposite directions at the skewed processes, and the skew term equals the threshold shift itself | the threshold is set by matched devices against a fraction of vdd |
| a single replica of 4.5 MOhm released at twice the running current at fast_hot | its distributed capacitance delays it by about 1 us while the injector drives the core current up | the fast replica of 0.90 MOhm while injecting |
| the fast replica switched off at the release and sensed directly by the comparator | the comparator then compared a collapsing node with a reference clamped to vss, and toggled | the comparator input is selected between the fast and slow replicas, each with its own resistor |
| the injector cut at the trip point left the core current 15 to 35 % past it at the fast corners | the comparator's delay of a few hundred ns at tens of nA | the injection fades on a low-gain pair before the trip, and the comparator's tail and second-stage load are stronger while injecting |
| release at 0.383 V at slow_cold, -40 C, 1.08 V with the fast replica at 0.96 MOhm | the release fraction follows vdd, so the low supply sets the lower edge | the fast replica is 0.90 MOhm, which centres the release in the window |
| the loop rests after the release at VREF 0.12 to 0.16 V: at slow_cold over mismatch some samples do not start within 50 us, and ff with wcs passives at -40 C, 1.32 V takes 50.6 to 53.8 us | the comparator's fast load undoes each re-arm (doc/notes/partial_state.md) | open |

## Not run

The release over the 30 mismatch samples was not run for this starter. The whole reference's start-up at code 1111 and -40 C over the 30 samples (startup_mismatch_1111) is the mismatch row that covers it. The starter is simulated as a schematic, because only the core is drawn.
