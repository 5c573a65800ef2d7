.subckt sbgr_amp vdd vss en holdb ta tb pbias gate

* bias from the core current
xmpb1 nbias pbias vdd vdd sg13_lv_pmos w=2.4u l=12u       ; 0.4 ua, so nbias follows the core within a few us at start
xmnb nbias nbias vss vss sg13_lv_nmos w=3u l=60u          ; sink reference, same density as the sinks
xmpb2 ncas pbias vdd vdd sg13_lv_pmos w=0.6u l=12u        ; 0.1 ua for the cascode bias
xmnc ncas ncas ncasx vss sg13_lv_nmos w=1u l=4u           ; cascode gate one vgs above the stack
xmnct ncasx ncas vss vss sg13_lv_nmos w=0.3u l=40u          ; triode, sets the sinks' drain voltage

* input pair in its own well
* The tail is mirrored from nbias, not from the core's gate, so at start-up it grows with
* the folding sinks and the first stage stays balanced while nbias charges.
xmnt ptail nbias vss vss sg13_lv_nmos w=0.75u l=60u       ; 0.1 ua, tail follows the sinks
xmpt ptail ptail vdd vdd sg13_lv_pmos w=0.6u l=12u
xmtail tail ptail vdd vdd sg13_lv_pmos w=3u l=12u          ; 0.5 ua tail
xmi1 f1 ta tail tail sg13_lv_pmos w=32u l=4u              ; weak inversion, 128 um2 for offset
xmi2 f2 tb tail tail sg13_lv_pmos w=32u l=4u

* folding sinks and cascodes
xmn1 f1 nbias vss vss sg13_lv_nmos w=3u l=60u             ; 0.4 ua, low gm/i and 180 um2 for offset
xmn2 f2 nbias vss vss sg13_lv_nmos w=3u l=60u
xmc1 d1 ncas f1 vss sg13_lv_nmos w=4u l=2u
xmc2 o1 ncas f2 vss sg13_lv_nmos w=4u l=2u

* mirror load
xml1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=10u                ; 0.15 ua a side, vsg close to the output device
xml2 o1 d1 vdd vdd sg13_lv_pmos w=4u l=10u

* output stage
xmo gate o1 vdd vdd sg13_lv_pmos w=20u l=2u               ; weak inversion, gm well above the self-bias feedback
xmno gate nbias vss vss sg13_lv_nmos w=3.75u l=60u        ; 0.5 ua sink; a stronger one relaxes at en start

* miller compensation between two nodes that both follow vdd
xcc o1 cz cap_cmim w=60u l=60u                         ; crossing near 70 khz at fast_hot for phase margin
xrz cz gate vss rhigh w=1u l=85u             ; lhp zero lifts the phase at crossing; longer cuts the gain margin at slow_cold

* power-down
xmen1 o1 en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmen2 gate en vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* start-up hold
* While the starter injects, o1 sits on a replica of the output stage, so the output device
* already carries the sink's current when the starter lets go. Held at vdd instead, o1 had to
* slew down through cc while the sink ran the core up to five times its current. The replica is
* full size because cc's charging current also flows through it.
xmholdp hold holdb vdd vdd sg13_lv_pmos w=0.15u l=0.5u     ; hold is holdb inverted
xmholdn hold holdb vss vss sg13_lv_nmos w=0.15u l=0.13u
xmhold o1 holdb hr vdd sg13_lv_pmos w=0.5u l=0.5u          ; joins o1 to the replica while holdb is low
xmhr hr hr vdd vdd sg13_lv_pmos w=20u l=2u                 ; copy of xmo
xmhn hr nbias hn vss sg13_lv_nmos w=3.75u l=60u            ; copy of xmno
xmhe hn hold vss vss sg13_lv_nmos w=1u l=0.13u             ; replica draws nothing once released

* wire loads, estimated
cw_o1 o1 vss 10f
cw_d1 d1 vss 5f
cw_f1 f1 vss 5f
cw_f2 f2 vss 5f
cw_tail tail vss 5f
cw_gate gate vss 20f
cw_hr hr vss 5f

.ends sbgr_amp
