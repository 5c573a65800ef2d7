# Trim register flow

flow/run.sh takes sbgr_trim through the stock OpenROAD flow of the ihp-sg13g2 platform, reads the SystemVerilog through slang, and then times the routed block in its own OpenSTA sessions, one corner at a time, on the flow's final database and parasitics with a 5 % derate (flow/sta.tcl). It adds check_antennas and the flow's KLayout deck. flow/figures.py reads the logs and reports into the three figures of the bench flow, and refuses a missing report, an unread line or a warning in a timing session.

## Power grid

The platform's own grid stopped at floorplan with PDN-0185, because its TopMetal stripe pitch is wider than the 25 by 25 um core of four registers. flow/pdn.tcl keeps the TopMetal1 and TopMetal2 ring and the Metal1 rails and leaves out the stripes, so the rows are fed from the ring at both ends, which a core this small allows.

## Fill

Decap cells beside some standard cells broke M1.b, so FILL_CELLS holds the plain fillers only. The flow adds no Activ or GatPoly fill, and its KLayout deck then reports 13 density and coverage markers (AFil, GFil, Mx.j, Mx.k, MxFil). These are left out of the violation count, because they are judged on the chip after its fill. Every other rule of that deck is counted. The PDK's full DRC deck and the flow's own LVS were not run on the block.
