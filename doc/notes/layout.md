# Drawn core

The matched core sbgr_core is drawn by layout/sbgr_core.py, a KLayout script that places the kit's PCells one unit at a time and types its own straight wires and vias. It takes every count and size from circuits/gen_core.py, so the netlist and the drawing follow one set of numbers, and `make layout` writes build/layout/sbgr_core.gds. `make layout-png` redraws doc/sbgr_core_layout.png from that GDS with layout/plot.py.

![sbgr_core](../sbgr_core_layout.png)

## Floorplan

The core is 146.9 um wide and 320.8 um high (47,132 um² by the sign-off's area figure). The PMOS sources are placed along the top edge, the bipolar array below them and the resistor array along the bottom edge. Four Metal3 columns at the left edge carry va, vb, vref and vq2 between the blocks. The taps leave at the lower right corner, more than 200 um from the source row, and vdd and the gate net stay inside the source row.

| port | layer | place |
|---|---|---|
| vdd | Metal1 | ntap ring of the source row |
| vss | Metal1 | ptap strip over the top row of resistors |
| gate, va, vb, vref, ibias | Metal2 | tracks of the source row, left end |
| ta, tb | Metal3 | neighbouring tracks under the bottom row of resistors, right end |
| s3, s2, s1, s0 | Metal3 | their tracks in the resistor array |

## Source row

The ten sg13_lv_pmos of 3/12 um are placed in one row in the order D 1 2 3 4 4 3 2 1 D, where each number is one half of MP1 to MP4 and D is a dummy, so every source has its centroid at the centre of the row. All devices have the same orientation, with the source on the left. One NWell is drawn around the row and its ntap1 ring, whose strips are 2 um wide. The gate is contacted along the upper end of each poly and joined on a Metal2 track. The drains rise on Metal1 to one Metal2 track each, and the sources drop on Metal1 into the ring. The dummies have gate, source and drain on vdd.

## Bipolar array

The 144 npn13G2 units sit in the smallest square that holds them, 12 by 12, inside a ring of dummy units, so 14 by 14 places at a pitch of 7.9 by 7.0 um. Q1 takes the places nearest the centre, in pairs that are point-symmetric about it, and Q2 the rest in the same way, so both share one centroid. Spare places, where the square has any, hold inner dummies chosen in the same pairs (the 8:64 array of an earlier netlist was 9 by 9 with nine of them). With 16 and 128 units Q1 forms the block at the centre:

```
D D D D D D D D D D D D D D
D 2 2 2 2 2 2 2 2 2 2 2 2 D
D 2 2 2 2 2 2 2 2 2 2 2 2 D
D 2 2 2 2 2 2 2 2 2 2 2 2 D
D 2 2 2 2 2 2 2 2 2 2 2 2 D
D 2 2 2 2 1 1 1 1 2 2 2 2 D
D 2 2 2 2 1 1 1 1 2 2 2 2 D
D 2 2 2 2 1 1 1 1 2 2 2 2 D
D 2 2 2 2 1 1 1 1 2 2 2 2 D
D 2 2 2 2 2 2 2 2 2 2 2 2 D
D 2 2 2 2 2 2 2 2 2 2 2 2 D
D 2 2 2 2 2 2 2 2 2 2 2 2 D
D 2 2 2 2 2 2 2 2 2 2 2 2 D
D D D D D D D D D D D D D D
```

Collector and base of each unit are joined by a Metal1 bar beside the emitter, which rises to the unit's Metal2 track (vss, va or vq2) in the band above its row. The emitters are strapped by one Metal3 line per column onto the vss tracks. A ptap1 strip 1 um wide runs between every two columns and the array is framed by a ptap ring, so every collector lies within 5 um of a contacted tie. The pSD of the ties is drawn across to the units' own pSD rings, which would otherwise stand 0.07 um apart. Dummies have collector, base and emitter on vss.

## Resistor array

The 593 rppd units (w = 1 um, l = 18 um) are straight strips at a pitch of 1.4 um in 7 rows of 89 strips. The two strips at the ends of each row are dummies, and the few places that a row does not fill are drawn as dummies at its ends as well. Consecutive strips are grouped into segments of 4 joined in a serpentine by Metal1 at alternate ends, so both ends of a segment are at its lower edge. The units of each resistor are split into pairs of equal segments. One segment of each pair is placed in the upper half of the array and the other at the point reflected through the centre, so every resistor has its centroid at the centre of the array. Within a half, the segments of all resistors are interleaved in proportion to their counts. The four half-dividers alternate as r1a_top, r1a_bottom, r1b_top, r1b_bottom and then in reverse order, and R0, R2 and the trim segments fall between them over the whole span. Where a count is odd, the one unit left over goes to the centre of the middle row.

Each resistor is chained through its segments row by row, top row first, in alternate directions. The chains of the va side and the vb side follow the same rule and so run in the same direction, and the lower halves of the dividers run from the taps upwards. Segment ends reach Metal3 tracks under their row, on Metal1 from a lower end and on Metal4 over the strip from an upper end. The channel under each row is covered by a Metal2 sheet on vss, open only around the via stacks, so the Metal1 stubs that a track crosses couple to vss rather than to other nodes of the chains. A net that spans rows is joined by a Metal4 column beside the array. A ptap1 strip runs over every row and under the bottom row, and two more run down the sides of the array, all on vss.

The taps ta and tb are the last nodes of their upper halves and the first of their lower halves, so both lie in the channel under the bottom row. They take neighbouring tracks and run to the right edge as a pair. In the extracted core the tap nets have no capacitance to vdd or to the gate net, 3.8 fF (ta) and 4.5 fF (tb) to vss and 3.9 fF to each other.

## Centroid offsets

The script prints the offset of each matched group, in um, on every run:

| group | measured against | x (um) | y (um) |
|---|---|---|---|
| Q1 | Q2 | 0.000 | 0.000 |
| MP1 to MP4, each | centre of the source row | 0.000 | 0.000 |
| r1a_top | common centroid of the four half-dividers | -0.019 | 0.000 |
| r1a_bottom | same | -0.006 | 0.000 |
| r1b_top | same | 0.006 | 0.000 |
| r1b_bottom | same | 0.019 | 0.000 |
| R0 | R2 with its trim segments | 0.003 | 0.000 |

The remaining offsets of the resistors come from the single odd units at the centre of the middle row.

## Verification

`signoff run signoff/sbgr_core.toml` runs the kit's KLayout DRC deck, LVS by Magic and netgen, the capacitance extraction (3,935 fF of wiring) and the op testbench at every corner on the extracted core, and ends in SIGNOFF PASS. DRC reports no error, and LVS matches 747 devices and 13 ports. The shorted dummies are dropped by LVS, but they stay in the extracted netlist that the op testbench simulates.

| corner | VREF, extracted core (V) |
|---|---|
| tt | 0.6017 |
| slow_cold | 0.6040 |
| fast_hot | 0.5992 |

At tt the extracted core gives the same VREF as the schematic to five digits. The op testbench includes the leaf netlists of the other three blocks and the top, so the same deck serves the whole reference and the core alone.

The configuration runs ngspice with the KLU solver. With the default sparse solver the extracted core takes over a minute for the operating point alone, because the solver's ordering fills the matrix of about 1,200 coupled chain nodes to 485,000 non-zeros. A 0.5 us transient took 104 s, which puts the 200 us of the op testbench at hours. KLU fills it to 26,000 and runs the whole testbench in 26 s. On the schematic of the whole reference the two solvers give the same VREF.

The layout fault tests/faults/dummy_joined_r0.patch joins one of the dummy strips at the left end of a row into R0's chain. DRC stays clean, and LVS fails with R0 at L = 468 um in the layout against 450 um in the schematic.

The script follows the counts of gen_core.py. It was run with the earlier 8:64 array and 26 units in R0, and against netlists typed out in a scratch folder with 27 units in R0, 110 and 97 in the halves of R1 and 120 in R2, and with 100 and 121 in the halves of R1 and 118 in R2. DRC and LVS passed in every case.

## Failures met

LVS matched on the first run. DRC failed on three kinds of error, and the extracted core failed to simulate in time.

| failure | cause | fix |
|---|---|---|
| M1.b, 52 places | ptap1 and ntap1 draw their Metal1 0.18 um short of the strip ends, so where two strips abut at a corner of a tie ring the metal left a 0.135 um notch | Metal1 is drawn over the whole area of every tie strip |
| M1.e, 121 places | the collector-base bar stood 0.2 um from the 0.7 um wide emitter Metal1 over 1.5 um, under the 0.22 um that a wide line needs | the bar was moved 0.05 um further from the emitter |
| M2.a, 38 places | the Metal2 sheet under the tracks reached 0.1 um past the holes of the first track, leaving slivers | the sheet ends level with those holes |
| op testbench over 10 minutes a corner | the sparse solver's fill-in on the coupled resistor chains, as above | KLU in the configuration's simulator options |

Two rules were met by design before the first run. The pSD of neighbouring resistor strips would stand 0.04 um apart (pSD.b asks 0.31 um), so pSD and EXTBlock are drawn across each row. The pSD of the bipolar ties is drawn across to the units' rings for the same reason.

## Two drawings at once

In a CI run of commit e5bf497 the two R0 faults rebuilt the layout in two copies of the project at the same moment, and one build stopped in the PDK's PCell library with FileNotFoundError on /tmp/rfcmim_code_pre.py. The library writes each preprocessed PCell module under a fixed name in the temp folder and deletes it after loading, so a second run that starts meanwhile loses its file. signoff counts a failed fault build as no catch, so the run failed. layout/sbgr_core.py now points Python's temp folder at one of its own before it loads the library and removes it at exit. Three drawings started together then gave the same layout.
