* tuner_master: a ninth unit integrating Vr into node 2's bank in the narrow band
.subckt tuner_master vr_p vr_n vr_c mp mn code0 code1 code2 code3 reset chop strobe vcm vbp vbpc vbn vbnc vdd vss

* control buffers
xmbrn reset_n reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xmbrp reset_n reset vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbsn reset_on reset_n vss vss sg13_lv_nmos w=2u l=0.13u     ; drives the bank short
xmbsp reset_on reset_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xmbcn chop_n chop vss vss sg13_lv_nmos w=0.5u l=0.13u
xmbcp chop_n chop vdd vdd sg13_lv_pmos w=1u l=0.13u

* chopper phases, break before make
* Each phase rises only after the other has fallen through two inverters, so the output
* switches never short mp to mn.
xnsa1 straight_b chop vss vss sg13_lv_nmos w=0.5u l=0.13u
xnsa2 straight_b crossed_d vss vss sg13_lv_nmos w=0.5u l=0.13u
xpsa1 straight_b chop ps1 vdd sg13_lv_pmos w=2u l=0.13u
xpsa2 ps1 crossed_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xnsi1 straight_x straight_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpsi1 straight_x straight_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xnsi2 straight straight_x vss vss sg13_lv_nmos w=1u l=0.13u
xpsi2 straight straight_x vdd vdd sg13_lv_pmos w=2u l=0.13u
xnsi3 straight_dx straight vss vss sg13_lv_nmos w=0.5u l=0.13u
xpsi3 straight_dx straight vdd vdd sg13_lv_pmos w=1u l=0.13u
xnsi4 straight_d straight_dx vss vss sg13_lv_nmos w=0.5u l=0.13u
xpsi4 straight_d straight_dx vdd vdd sg13_lv_pmos w=1u l=0.13u
xnxa1 crossed_b chop_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xnxa2 crossed_b straight_d vss vss sg13_lv_nmos w=0.5u l=0.13u
xpxa1 crossed_b chop_n px1 vdd sg13_lv_pmos w=2u l=0.13u
xpxa2 px1 straight_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xnxi1 crossed_x crossed_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpxi1 crossed_x crossed_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xnxi2 crossed crossed_x vss vss sg13_lv_nmos w=1u l=0.13u
xpxi2 crossed crossed_x vdd vdd sg13_lv_pmos w=2u l=0.13u
xnxi3 crossed_dx crossed vss vss sg13_lv_nmos w=0.5u l=0.13u
xpxi3 crossed_dx crossed vdd vdd sg13_lv_pmos w=1u l=0.13u
xnxi4 crossed_d crossed_dx vss vss sg13_lv_nmos w=0.5u l=0.13u
xpxi4 crossed_d crossed_dx vdd vdd sg13_lv_pmos w=1u l=0.13u

* input states
* The inputs go to the centre during the strobe as well, so the bank holds Vd while the latch
* decides and the comparator's delay does not move the threshold.
xnhb1 hold_b reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xnhb2 hold_b strobe vss vss sg13_lv_nmos w=0.5u l=0.13u
xphb1 hold_b reset phb1 vdd sg13_lv_pmos w=2u l=0.13u
xphb2 phb1 strobe vdd vdd sg13_lv_pmos w=2u l=0.13u
xnho hold_on hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpho hold_on hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xnis1 in_straight hold_on vss vss sg13_lv_nmos w=0.5u l=0.13u
xnis2 in_straight straight_x vss vss sg13_lv_nmos w=0.5u l=0.13u
xpis1 in_straight hold_on pis1 vdd sg13_lv_pmos w=2u l=0.13u
xpis2 pis1 straight_x vdd vdd sg13_lv_pmos w=2u l=0.13u
xnix1 in_crossed hold_on vss vss sg13_lv_nmos w=0.5u l=0.13u
xnix2 in_crossed crossed_x vss vss sg13_lv_nmos w=0.5u l=0.13u
xpix1 in_crossed hold_on pix1 vdd sg13_lv_pmos w=2u l=0.13u
xpix2 pix1 crossed_x vdd vdd sg13_lv_pmos w=2u l=0.13u

* input switches
* They drive only gates, so small devices serve. Each input has three, one per state.
xsip_s inp in_straight vr_p vss sg13_lv_nmos w=1u l=0.13u
xsin_s inn in_straight vr_n vss sg13_lv_nmos w=1u l=0.13u
xsip_x inp in_crossed vr_n vss sg13_lv_nmos w=1u l=0.13u
xsin_x inn in_crossed vr_p vss sg13_lv_nmos w=1u l=0.13u
xsip_c inp hold_on vr_c vss sg13_lv_nmos w=1u l=0.13u
xsin_c inn hold_on vr_c vss sg13_lv_nmos w=1u l=0.13u

* unit, on the filter's bias lines and always biased
xunit inp inn outp outn cmc vcm vbp vbpc vbn vbnc vdd vss ota

* output chopper
xsop_s outp straight mp vss sg13_lv_nmos w=4u l=0.13u        ; about 250 ohm, carries only the signal current
xson_s outn straight mn vss sg13_lv_nmos w=4u l=0.13u
xsop_x outp crossed mn vss sg13_lv_nmos w=4u l=0.13u
xson_x outn crossed mp vss sg13_lv_nmos w=4u l=0.13u

* bank reset
xsres mp reset_on mn vss sg13_lv_nmos w=10u l=0.13u ng=2      ; 33 pF a side clears in under 10 ns

* node 2's bank, narrow band
xbank mp mn vdd code0 code1 code2 code3 vdd vss capbank c0=4.893p cpar=0.35p

* wire loads
xwp mp vss cparasitic c=30f
xwn mn vss cparasitic c=30f
xwop outp vss cparasitic c=10f
xwon outn vss cparasitic c=10f
xwip inp vss cparasitic c=10f
xwin inn vss cparasitic c=10f
xwc cmc vss cparasitic c=10f
.ends tuner_master
