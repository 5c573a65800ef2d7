.subckt sbgr_start vdd vss en gate holdb

* enable inverter
xenp enb en vdd vdd sg13_lv_pmos w=0.15u l=0.5u    ; minimum drive, low leakage
xenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u   ; short l leaks least

* replica of the core current, so the starter never senses vref or anything behind it
* The fast branch runs only while injecting, into a short resistor that settles in tens of
* ns. Once released, the slow branch alone keeps the comparator released at under 0.1 ua.
xreps1 reps1 gate vdd vdd sg13_lv_pmos w=1.5u l=12u    ; three in series, a sixth of a core half
xreps2 reps2 gate reps1 vdd sg13_lv_pmos w=1.5u l=12u
xreps3 slow gate reps2 vdd sg13_lv_pmos w=1.5u l=12u
xrepsw repsrc released vdd vdd sg13_lv_pmos w=1u l=0.5u
xrepf fast gate repsrc vdd sg13_lv_pmos w=3u l=12u      ; a core half, 0.5 ua when running
xresf fast vss vss rppd w=0.5u l=1760u                  ; release near 0.38 vdd in vref terms, 0.40 to 0.52 v
xres1 slow res1 vss rppd w=0.5u l=40u b=11               ; 4.5 mohm in all, rppd to track r2
xres2 res1 res2 vss rppd w=0.5u l=40u b=11
xres3 res2 res3 vss rppd w=0.5u l=40u b=11
xres4 res3 res4 vss rppd w=0.5u l=40u b=11
xres5 res4 res5 vss rppd w=0.5u l=40u b=11
xres6 res5 res6 vss rppd w=0.5u l=40u b=11
xres7 res6 res7 vss rppd w=0.5u l=40u b=11
xres8 res7 res8 vss rppd w=0.5u l=40u b=11
xres9 res8 res9 vss rppd w=0.5u l=40u b=11
xres10 res9 res10 vss rppd w=0.5u l=40u b=11
xres11 res10 res11 vss rppd w=0.5u l=40u b=11
xres12 res11 res12 vss rppd w=0.5u l=40u b=11
xres13 res12 res13 vss rppd w=0.5u l=40u b=11
xres14 res13 res14 vss rppd w=0.5u l=40u b=11
xres15 res14 res15 vss rppd w=0.5u l=40u b=11
xres16 res15 res16 vss rppd w=0.5u l=40u b=11
xres17 res16 res17 vss rppd w=0.5u l=40u b=11
xres18 res17 vss vss rppd w=0.5u l=40u b=11

* sensed input select
xselfast sensed drive fast vss sg13_lv_nmos w=0.5u l=0.13u
xselslow sensed released slow vss sg13_lv_nmos w=0.5u l=0.13u

* quarter of vdd, matched pmos diodes each in its own well
xdiv4 node3 node3 vdd vdd sg13_lv_pmos w=4u l=1u
xdiv3 node2 node2 node3 node3 sg13_lv_pmos w=4u l=1u
xdiv2 tap tap node2 node2 sg13_lv_pmos w=4u l=1u
xdiv1 foot foot tap tap sg13_lv_pmos w=4u l=1u
xfoot foot drive vss vss sg13_lv_nmos w=0.3u l=0.13u      ; divider off once released

* reference select
* Once released the reference is pulled to vss, so the comparator stays released until
* the slow replica falls to its offset, which re-arms the starter after a collapse.
xpass ref drive tap vss sg13_lv_nmos w=0.3u l=0.13u
xrefclamp ref released vss vss sg13_lv_nmos w=0.15u l=0.13u

* comparator
xtail common enb vdd vdd sg13_hv_pmos w=0.3u l=100u       ; tens of na, always on while enabled
xtailfast common released vdd vdd sg13_lv_pmos w=0.15u l=4u   ; extra tail while injecting
xinsensed sense sensed common vdd sg13_lv_pmos w=2u l=8u
xinref mirror ref common vdd sg13_lv_pmos w=2u l=8u
xmirror1 mirror mirror vss vss sg13_hv_nmos w=2u l=2u
xmirror2 mirror mirror vss vss sg13_hv_nmos w=2u l=2u
xmirror3 mirror mirror vss vss sg13_hv_nmos w=2u l=2u
xmirror4 sense mirror vss vss sg13_hv_nmos w=2u l=2u
xmirror5 sense mirror vss vss sg13_hv_nmos w=2u l=2u
xsenseclamp sense enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* second stage
xgain trip sense vss vss sg13_lv_nmos w=0.15u l=0.13u
xload trip enb vdd vdd sg13_hv_pmos w=0.3u l=100u
xloadfast trip released vdd vdd sg13_lv_pmos w=0.15u l=4u   ; fast release edge while injecting
xtripup trip en vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* drive and released
xdrivep drive trip vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xdriven drive trip vss vss sg13_lv_nmos w=0.15u l=0.13u
xrelp released drive vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xreln released drive vss vss sg13_lv_nmos w=0.15u l=0.13u

* injector, proportional to the fast replica's shortfall
* The pair fades the injection as the replica nears the reference, so the core current
* reaches the trip point slowly instead of running past it during the comparator's delay.
xinjtail injcom released vdd vdd sg13_lv_pmos w=0.3u l=5u   ; 1 to 2 ua while injecting
xinjsensed injd fast injcom vdd sg13_lv_pmos w=2u l=2u
xinjref vss ref injcom vdd sg13_lv_pmos w=2u l=2u
xinjdiode injd injd vss vss sg13_lv_nmos w=0.5u l=2u
xlimit gate injd limit vss sg13_lv_nmos w=0.5u l=2u          ; mirrors the pair's share onto gate
xinject limit drive tail vss sg13_lv_nmos w=0.5u l=0.13u   ; short, cuts off-state leakage
xenable tail en vss vss sg13_lv_nmos w=0.5u l=0.13u        ; small series drop

* holdb follows the release after about 1 us
* The amplifier keeps o1 on its replica until the core nodes have caught up with the
* current, so its first stage does not act on the lag of vb behind va.
xdelayp delay drive vdd vdd sg13_lv_pmos w=0.15u l=20u    ; slow rise only
xdelayn delay drive vss vss sg13_lv_nmos w=0.3u l=0.13u
xdelaycap delay vss cap_cmim w=18u l=18u
xbuf1p delayb delay vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xbuf1n delayb delay vss vss sg13_lv_nmos w=0.15u l=0.13u
xbuf2p holdb delayb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xbuf2n holdb delayb vss vss sg13_lv_nmos w=0.15u l=0.13u

* wire loads, estimated
cw_fast fast vss 5f
cw_sensed sensed vss 5f
cw_sense sense vss 5f
cw_trip trip vss 5f
cw_holdb holdb vss 10f

.ends
