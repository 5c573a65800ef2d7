* supply resistance, pin drivers and loads around sbgr; the deck drives vs (supply
* before 10 ohm) and enp, and places the blocks between vdd, en, t3..t0, vref and ibias
.param code=8
rsup vs vdd 10

* trim pins from logic on the same supply, 1 kohm output resistance
et3 tp3 0 vdd 0 {floor(code/8)}
et2 tp2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et1 tp1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et0 tp0 0 vdd 0 {code-2*floor(code/2)}
rt3 tp3 t3 1k
rt2 tp2 t2 1k
rt1 tp1 t1 1k
rt0 tp0 t0 1k
ren enp en 1k

* adc buffer input and the next stage's bias mirror
cload vref 0 2p
xbuffer vdd vref vdd vdd sg13_lv_pmos w=4u l=1u
vmirror ibias ibias_m 0
xmirror ibias_m ibias_m 0 0 sg13_lv_nmos w=2u l=10u
