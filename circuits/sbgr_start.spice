.subckt sbgr_start vdd vss en vref gate holdb

* enable inverter
xenp enb en vdd vdd sg13_lv_pmos w=0.15u l=0.5u    ; minimum drive, low leakage
xenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u   ; short l leaks least

* sensing inverter
* The load's gate sits on vref, not on vss, so its current follows the NMOS stack
* over process and temperature and the release stays close to a fixed fraction of vdd.
xswitch load enb vdd vdd sg13_lv_pmos w=0.3u l=0.5u    ; small drop against the load
xload sense vref load vdd sg13_lv_pmos w=0.15u l=20u   ; limits released current
xtop sense vref mid vss sg13_lv_nmos w=0.15u l=14.5u   ; centres release near 0.46 v
xbottom mid vref vss vss sg13_lv_nmos w=0.15u l=14.5u  ; matches xtop
xclamp sense enb vss vss sg13_lv_nmos w=0.15u l=0.13u  ; holds sense low when disabled

* hold output
xholdp holdb sense vdd vdd sg13_lv_pmos w=0.15u l=0.5u   ; light gate load
xholdn holdb sense vss vss sg13_lv_nmos w=0.15u l=0.13u  ; short l leaks least

* injector drive
* The injector follows the buffered drive node rather than sense, so it is fully off
* a few mV above the trip. Driven from sense directly, it still leaked 10 nA at
* ff and 85 C until sense fell below about 50 mV.
xdrivep drive holdb vdd vdd sg13_lv_pmos w=0.15u l=0.5u   ; light gate load
xdriven drive holdb vss vss sg13_lv_nmos w=0.15u l=0.13u  ; short l leaks least

* current-limited injector
* Long lv NMOS leak more than short ones at ff and 85 C (reverse short-channel
* effect), so a short switch in series with the limiter keeps the released leakage low.
xlimit gate drive limit vss sg13_lv_nmos w=0.15u l=6u      ; 1.3 to 6.5 ua over corners
xinject limit drive tail vss sg13_lv_nmos w=0.5u l=0.13u   ; short, cuts off-state leakage
xenable tail en vss vss sg13_lv_nmos w=0.5u l=0.13u        ; small series drop

* wire loads, estimated
cw_sense sense vss 5f
cw_holdb holdb vss 10f

.ends
