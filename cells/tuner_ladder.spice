* tuner_ladder: one rppd string between a source and a sink, centred on vcm
.subckt tuner_ladder vr_p vr_n vr_c th_p th_n rest vcm vbp vbn vdd vss lr=31u lth=36.47u

* rest inverter
xmrn rest_n rest vss vss sg13_lv_nmos w=0.5u l=0.13u
xmrp rest_n rest vdd vdd sg13_lv_pmos w=1u l=0.13u

* string current, 2.5 uA from each line
* A mismatch between the two mirrors flows into vcm, about 2 mV for 5 %, so the current is kept small.
xmsrc top_s vbp vdd vdd sg13_lv_pmos w=7.5u l=2u ng=3    ; tail density of the units
xmson th_p rest top_s vdd sg13_lv_pmos w=2u l=0.13u      ; series rest switch, own branch
xmsnk bot_s vbn vss vss sg13_lv_nmos w=1.25u l=2u        ; sink density of the units
xmsoff th_n rest_n bot_s vss sg13_lv_nmos w=2u l=0.13u   ; series rest switch, own branch

* string, one strip width
* Vr is 2 x 8 kOhm and the threshold adds lth on each end, so k = 1 + lth / lr.
xrthp th_p vr_p vss rppd w=1u l={lth}
xrvp vr_p vr_c vss rppd w=1u l={lr}                      ; 8 kOhm, 20 mV at 2.5 uA
xrvn vr_c vr_n vss rppd w=1u l={lr}
xrthn vr_n th_n vss rppd w=1u l={lth}

* centre on the common-mode line
xrc vr_c vcm vss rppd w=2u l=2u                          ; short tie, keeps the centre off the line's cap

* tap decoupling against the master's gate kicks
xcvp vr_p vss cap_cmim w=25u l=25u                       ; 0.95 pF
xcvn vr_n vss cap_cmim w=25u l=25u

* wire loads
xwtp th_p vss cparasitic c=10f
xwtn th_n vss cparasitic c=10f
xwvp vr_p vss cparasitic c=10f
xwvn vr_n vss cparasitic c=10f
.ends tuner_ladder
