* tuner_analog: drawn tuner_master, tuner_ladder and tuner_comparator in one cell
* Each block is its schematic without the estimated wire loads. The master's unit is ota, and its bank
* is capbank at node 2's values (c0 = 4.893p, cpar = 0.35p, kband = 4.51) with sizes rounded to the
* drawing grid. The ladder keeps its default lengths.
.subckt tuner_analog code0 code1 code2 code3 reset chop strobe zero rest comp vcm vbp vbpc vbn vbnc vdd vss
xmaster vr_p vr_n vr_c mp mn code0 code1 code2 code3 reset chop strobe vcm vbp vbpc vbn vbnc vdd vss tuner_analog_master
xladder vr_p vr_n vr_c th_p th_n rest vcm vbp vbn vdd vss tuner_analog_ladder
xcomparator mp mn th_p th_n zero strobe rest comp vbp vbn vdd vss tuner_analog_comparator
.ends tuner_analog

.subckt tuner_analog_master vr_p vr_n vr_c mp mn code0 code1 code2 code3 reset chop strobe vcm vbp vbpc vbn vbnc vdd vss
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
xunit inp inn outp outn cmc vcm vbp vbpc vbn vbnc vdd vss tuner_analog_unit

* output chopper
xsop_s outp straight mp vss sg13_lv_nmos w=4u l=0.13u        ; about 250 ohm, carries only the signal current
xson_s outn straight mn vss sg13_lv_nmos w=4u l=0.13u
xsop_x outp crossed mn vss sg13_lv_nmos w=4u l=0.13u
xson_x outn crossed mp vss sg13_lv_nmos w=4u l=0.13u

* bank reset
xsres mp reset_on mn vss sg13_lv_nmos w=10u l=0.13u ng=2      ; 33 pF a side clears in under 10 ns

* node 2's bank, narrow band
xbank mp mn vdd code0 code1 code2 code3 vdd vss tuner_analog_bank
.ends tuner_analog_master

.subckt tuner_analog_ladder vr_p vr_n vr_c th_p th_n rest vcm vbp vbn vdd vss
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
xrthp th_p vr_p vss rppd w=1u l=36.47u
xrvp vr_p vr_c vss rppd w=1u l=31u                      ; 8 kOhm, 20 mV at 2.5 uA
xrvn vr_c vr_n vss rppd w=1u l=31u
xrthn vr_n th_n vss rppd w=1u l=36.47u

* centre on the common-mode line
xrc vr_c vcm vss rppd w=2u l=2u                          ; short tie, keeps the centre off the line's cap

* tap decoupling against the master's gate kicks
xcvp vr_p vss cap_cmim w=25u l=25u                       ; 0.95 pF
xcvn vr_n vss cap_cmim w=25u l=25u
.ends tuner_analog_ladder

.subckt tuner_analog_comparator mp mn th_p th_n zero strobe rest comp vbp vbn vdd vss
* rest inverter
xmrn rest_n rest vss vss sg13_lv_nmos w=0.5u l=0.13u       ; static, so near minimum
xmrp rest_n rest vdd vdd sg13_lv_pmos w=1u l=0.13u

* zero phases
* The phases fall one after another, so each stage's switch injection is stored by the next
* stage's offset capacitors before those open, and the plates move last.
xmz0n zero_n zero vss vss sg13_lv_nmos w=0.5u l=0.13u       ; each phase drives two small gates
xmz0p zero_n zero vdd vdd sg13_lv_pmos w=1u l=0.13u
xmz1n zero1 zero_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmz1p zero1 zero_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmy1n zero1_n zero1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmy1p zero1_n zero1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmz2n zero2 zero1_n vss vss sg13_lv_nmos w=0.5u l=2u       ; long channels set the step
xmz2p zero2 zero1_n vdd vdd sg13_lv_pmos w=1u l=2u
* The first stage's switch kicks the threshold taps through the input capacitors, and the taps
* take several ladder time constants to return, so stage 2 stays in reset that much longer.
xcz2 zero2 vss cap_cmim w=20u l=20u                        ; 0.6 pF, about 25 ns at tt
xmy2n zero2_n zero2 vss vss sg13_lv_nmos w=0.5u l=2u
xmy2p zero2_n zero2 vdd vdd sg13_lv_pmos w=1u l=2u
xmz3n zero3 zero2_n vss vss sg13_lv_nmos w=0.5u l=2u
xmz3p zero3 zero2_n vdd vdd sg13_lv_pmos w=1u l=2u
xmy3n zero3_n zero3 vss vss sg13_lv_nmos w=0.5u l=2u
xmy3p zero3_n zero3 vdd vdd sg13_lv_pmos w=1u l=2u
xmz4n zero4 zero3_n vss vss sg13_lv_nmos w=0.5u l=2u
xmz4p zero4 zero3_n vdd vdd sg13_lv_pmos w=1u l=2u
xmy4n zero4_n zero4 vss vss sg13_lv_nmos w=0.5u l=2u
xmy4p zero4_n zero4 vdd vdd sg13_lv_pmos w=1u l=2u
xmz5n zero5 zero4_n vss vss sg13_lv_nmos w=0.5u l=2u
xmz5p zero5 zero4_n vdd vdd sg13_lv_pmos w=1u l=2u
xmy5n zero5_n zero5 vss vss sg13_lv_nmos w=0.5u l=2u
xmy5p zero5_n zero5 vdd vdd sg13_lv_pmos w=1u l=2u
xmz6n zero6 zero5_n vss vss sg13_lv_nmos w=0.5u l=2u
xmz6p zero6 zero5_n vdd vdd sg13_lv_pmos w=1u l=2u

* plate phases, break before make
* The threshold side needs both late phases high and the bank side both low, so the ladder
* is never shorted to the bank in either direction.
xmna sample_n zero5 stack_a vss sg13_lv_nmos w=1u l=0.13u  ; twice the inverter for the series pair
xmnb stack_a zero6 vss vss sg13_lv_nmos w=1u l=0.13u
xmnc sample_n zero5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnd sample_n zero6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmne sample sample_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnf sample sample_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmoa track zero5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmob track zero6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoc track zero5 stack_b vdd sg13_lv_pmos w=2u l=0.13u
xmod stack_b zero6 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmoe track_n track vss vss sg13_lv_nmos w=0.5u l=0.13u
xmof track_n track vdd vdd sg13_lv_pmos w=1u l=0.13u

* latch clock, strobe gated by rest
xmsa clock_n strobe stack_c vss sg13_lv_nmos w=2u l=0.13u
xmsb stack_c rest_n vss vss sg13_lv_nmos w=2u l=0.13u
xmsc clock_n strobe vdd vdd sg13_lv_pmos w=2u l=0.13u      ; drives the clock switch and four resets
xmsd clock_n rest_n vdd vdd sg13_lv_pmos w=2u l=0.13u

* plate switches, transmission gates
xmptn bottom_p sample th_p vss sg13_lv_nmos w=1u l=0.13u
xmptp bottom_p sample_n th_p vdd sg13_lv_pmos w=2u l=0.13u
xmntn bottom_n sample th_n vss sg13_lv_nmos w=1u l=0.13u
xmntp bottom_n sample_n th_n vdd sg13_lv_pmos w=2u l=0.13u
xmpbn bottom_p track mp vss sg13_lv_nmos w=1u l=0.13u     ; about 2 kOhm against 20 fF of series load
xmpbp bottom_p track_n mp vdd sg13_lv_pmos w=2u l=0.13u
xmnbn bottom_n track mn vss sg13_lv_nmos w=1u l=0.13u
xmnbp bottom_n track_n mn vdd sg13_lv_pmos w=2u l=0.13u

* input capacitors
xcip bottom_p in1_p cap_cmim w=18.2u l=18.2u               ; 0.5 pF, kT/C near 0.1 mV a side
xcin bottom_n in1_n cap_cmim w=18.2u l=18.2u

* reset levels, a half-stage replica
* The upper level equals every stage's output common mode, so each stage's inputs rest where the
* one before leaves them. The lower one suits the latch's pmos inputs.
xrl vdd level vss rppd w=0.5u l=180u                     ; twice a load at half the current
xrll level latch_level vss rppd w=0.5u l=276u              ; 150 kOhm, 0.45 V below the upper level
xmlo latch_level rest_n level_s vss sg13_lv_nmos w=2u l=0.13u  ; series rest switch
xmls level_s vbn vss vss sg13_lv_nmos w=1.5u l=2u          ; 3 uA, sink density of the units
xcl level vss cap_cmim w=25u l=25u                         ; 0.95 pF holds it while the plates are reset
xcll latch_level vss cap_cmim w=14u l=14u                  ; 0.3 pF

* stage 1
xmt1 tail1 vbn vss vss sg13_lv_nmos w=6u l=2u ng=2         ; 12 uA, sink density of the units
xmo1 source1 rest_n tail1 vss sg13_lv_nmos w=2u l=0.13u    ; series rest switch
xma1 out1_n in1_p source1 vss sg13_lv_nmos w=2u l=0.25u    ; gm/id 17, offset stored
xmb1 out1_p in1_n source1 vss sg13_lv_nmos w=2u l=0.25u
xrp1 vdd out1_p vss rppd w=0.5u l=90u                      ; 50 kOhm, gain near 4
xrn1 vdd out1_n vss rppd w=0.5u l=90u
* Keep the reset switches long, because minimum-length ones leak enough at ff_hot to move the
* held gates by a quarter millivolt over the window.
xmz1a in1_p zero1_n level vdd sg13_lv_pmos w=0.5u l=1u    ; pmos passes the level near 0.9 V
xmz1b in1_n zero1_n level vdd sg13_lv_pmos w=0.5u l=1u

* offset capacitors 1
xcc1p out1_p in2_p cap_cmim w=5.7u l=5.7u                  ; 50 fF, six times the next gate
xcc1n out1_n in2_n cap_cmim w=5.7u l=5.7u

* stage 2
xmt2 tail2 vbn vss vss sg13_lv_nmos w=6u l=2u ng=2
xmo2 source2 rest_n tail2 vss sg13_lv_nmos w=2u l=0.13u
xma2 out2_n in2_p source2 vss sg13_lv_nmos w=2u l=0.25u
xmb2 out2_p in2_n source2 vss sg13_lv_nmos w=2u l=0.25u
xrp2 vdd out2_p vss rppd w=0.5u l=90u
xrn2 vdd out2_n vss rppd w=0.5u l=90u
xmz2a in2_p zero2_n level vdd sg13_lv_pmos w=0.5u l=1u
xmz2b in2_n zero2_n level vdd sg13_lv_pmos w=0.5u l=1u

* offset capacitors 2
xcc2p out2_p in3_p cap_cmim w=5.7u l=5.7u
xcc2n out2_n in3_n cap_cmim w=5.7u l=5.7u

* stage 3
xmt3 tail3 vbn vss vss sg13_lv_nmos w=6u l=2u ng=2
xmo3 source3 rest_n tail3 vss sg13_lv_nmos w=2u l=0.13u
xma3 out3_n in3_p source3 vss sg13_lv_nmos w=2u l=0.25u
xmb3 out3_p in3_n source3 vss sg13_lv_nmos w=2u l=0.25u
xrp3 vdd out3_p vss rppd w=0.5u l=90u
xrn3 vdd out3_n vss rppd w=0.5u l=90u
xmz3a in3_p zero3_n level vdd sg13_lv_pmos w=0.5u l=1u
xmz3b in3_n zero3_n level vdd sg13_lv_pmos w=0.5u l=1u

* offset capacitors 3
xcc3p out3_p in4_p cap_cmim w=5.7u l=5.7u
xcc3n out3_n in4_n cap_cmim w=5.7u l=5.7u

* stage 4
xmt4 tail4 vbn vss vss sg13_lv_nmos w=6u l=2u ng=2
xmo4 source4 rest_n tail4 vss sg13_lv_nmos w=2u l=0.13u
xma4 out4_n in4_p source4 vss sg13_lv_nmos w=2u l=0.25u
xmb4 out4_p in4_n source4 vss sg13_lv_nmos w=2u l=0.25u
xrp4 vdd out4_p vss rppd w=0.5u l=90u
xrn4 vdd out4_n vss rppd w=0.5u l=90u
xmz4a in4_p zero4_n level vdd sg13_lv_pmos w=0.5u l=1u
xmz4b in4_n zero4_n level vdd sg13_lv_pmos w=0.5u l=1u

* offset capacitors 4
xcc4p out4_p latch_p cap_cmim w=8u l=8u                    ; 100 fF against the larger latch gate
xcc4n out4_n latch_n cap_cmim w=8u l=8u
xmz5a latch_p zero4 latch_level vss sg13_lv_nmos w=0.5u l=1u
xmz5b latch_n zero4 latch_level vss sg13_lv_nmos w=0.5u l=1u

* latch, pmos inputs
* The tail is current limited, so the inputs integrate at high gm/id before the cross pairs
* take over, which keeps their share of the offset small.
xmlt latch_tail vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=3   ; 10 uA while deciding, tail density
xmlc latch_source clock_n latch_tail vdd sg13_lv_pmos w=2u l=0.13u ; clock switch, also the series rest switch
xmla drain_p latch_p latch_source latch_source sg13_lv_pmos w=4u l=0.25u  ; 1 um2 a side, 2.2 mV sigma
xmlb drain_n latch_n latch_source latch_source sg13_lv_pmos w=4u l=0.25u
xmxa decide_n decide_p drain_p vdd sg13_lv_pmos w=2u l=0.5u ; 1 um2, their offset divides by the input pair's gain
xmxb decide_p decide_n drain_n vdd sg13_lv_pmos w=2u l=0.5u
xmya decide_n decide_p vss vss sg13_lv_nmos w=1u l=0.5u
xmyb decide_p decide_n vss vss sg13_lv_nmos w=1u l=0.5u
xmra decide_n clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u  ; off while deciding, so minimum
xmrb decide_p clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmrc drain_p clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmrd drain_n clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* output, with a matching load on the other side
xmqa decided decide_p vss vss sg13_lv_nmos w=0.5u l=0.13u  ; light load on the latch node
xmqb decided decide_p vdd vdd sg13_lv_pmos w=1u l=0.13u
xmqc spare decide_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmqd spare decide_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmqn comp decided vss vss sg13_lv_nmos w=1u l=0.13u        ; a flip-flop input and its wire
xmqp comp decided vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends tuner_analog_comparator

.subckt tuner_analog_unit inp inn outp outn cmc vcm vbp vbpc vbn vbnc vdd vss
* split tail
xmtp sp vbp vdd vdd sg13_lv_pmos w=180u l=2u ng=18     ; 60 uA, gm/id 14, vdsat 0.15 V at tt (tables)
xmtn sn vbp vdd vdd sg13_lv_pmos w=180u l=2u ng=18

* input pair, bodies on their own sources
xm1 fn inp sp sp sg13_lv_pmos w=120u l=0.5u ng=24      ; gm/id 18 at tt, 21 at ss_cold, gm 1.1 mS
xm2 fp inn sn sn sg13_lv_pmos w=120u l=0.5u ng=24

* degeneration
xrd sp sn vss rppd w=2u l=22.6u                        ; 3.1 kOhm, G = 1/(R + 2/gm) = 200 uS at tt
xcd sp sn cap_cmim w=13u l=13u                         ; 0.26 pF lead cancels the fold-node lag at 10 MHz

* fold sinks, a fifth of each on cmc
xmsn fn vbn vss vss sg13_lv_nmos w=35u l=2u ng=7       ; 70 uA, gm/id 11, fingers as in the bias diode
xmsp fp vbn vss vss sg13_lv_nmos w=35u l=2u ng=7
xmcn fn cmc vss vss sg13_lv_nmos w=5u l=1u ng=2        ; 20 uA at balance, mirrors the cmfb diode, short for a fast cmc
xmcp fp cmc vss vss sg13_lv_nmos w=5u l=1u ng=2

* nmos cascodes
xmkn outn vbnc fn vss sg13_lv_nmos w=60u l=0.5u ng=12  ; gm/id 24, vdsat 0.11 V at tt
xmkp outp vbnc fp vss sg13_lv_nmos w=60u l=0.5u ng=12

* output branch sources and cascodes
xmpn tn vbp vdd vdd sg13_lv_pmos w=90u l=2u ng=9       ; 30 uA, nine tail fingers
xmpp tp vbp vdd vdd sg13_lv_pmos w=90u l=2u ng=9
xmqn outn vbpc tn vdd sg13_lv_pmos w=20u l=0.5u ng=4   ; same density as the bias cascode
xmqp outp vbpc tp vdd sg13_lv_pmos w=20u l=0.5u ng=4

* common-mode sense
xrcp outp cms vss rhigh w=0.5u l=676u                  ; 2 MOhm, node loss far below G/100
xrcn outn cms vss rhigh w=0.5u l=676u
xccp outp cms cap_cmim w=15u l=15u                     ; 0.35 pF bypass, swamps the amplifier gate
xccn outn cms cap_cmim w=15u l=15u

* error amplifier
xmet et vbp vdd vdd sg13_lv_pmos w=120u l=2u ng=12     ; 40 uA, twelve tail fingers
xmea ed cms et et sg13_lv_pmos w=20u l=0.5u ng=4
xmeb cmc vcm et et sg13_lv_pmos w=20u l=0.5u ng=4
xmda ed ed vss vss sg13_lv_nmos w=5u l=1u ng=2         ; low cmc impedance keeps its pole above the loops' crossover
xmdb cmc cmc vss vss sg13_lv_nmos w=5u l=1u ng=2
.ends tuner_analog_unit

.subckt tuner_analog_bank p n band trim0 trim1 trim2 trim3 vdd vss
* pin buffers
xn_band_n band_n band vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_band_n band_n band vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_band_on band_on band_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_band_on band_on band_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_n0 trim_n0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_n0 trim_n0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_on0 trim_on0 trim_n0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_on0 trim_on0 trim_n0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_n1 trim_n1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_n1 trim_n1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_on1 trim_on1 trim_n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_on1 trim_on1 trim_n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_n2 trim_n2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_n2 trim_n2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_on2 trim_on2 trim_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_on2 trim_on2 trim_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_n3 trim_n3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_n3 trim_n3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_trim_on3 trim_on3 trim_n3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_trim_on3 trim_on3 trim_n3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* band and trim gates
xn_nand_band0 band_trim_n0 band_on stack0 vss sg13_lv_nmos w=1u l=0.13u
xn_nand_trim0 stack0 trim_on0 vss vss sg13_lv_nmos w=1u l=0.13u
xp_nand_band0 band_trim_n0 band_on vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_nand_trim0 band_trim_n0 trim_on0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_band_trim_on0 band_trim_on0 band_trim_n0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_band_trim_on0 band_trim_on0 band_trim_n0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_nand_band1 band_trim_n1 band_on stack1 vss sg13_lv_nmos w=1u l=0.13u
xn_nand_trim1 stack1 trim_on1 vss vss sg13_lv_nmos w=1u l=0.13u
xp_nand_band1 band_trim_n1 band_on vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_nand_trim1 band_trim_n1 trim_on1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_band_trim_on1 band_trim_on1 band_trim_n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_band_trim_on1 band_trim_on1 band_trim_n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_nand_band2 band_trim_n2 band_on stack2 vss sg13_lv_nmos w=1u l=0.13u
xn_nand_trim2 stack2 trim_on2 vss vss sg13_lv_nmos w=1u l=0.13u
xp_nand_band2 band_trim_n2 band_on vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_nand_trim2 band_trim_n2 trim_on2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_band_trim_on2 band_trim_on2 band_trim_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_band_trim_on2 band_trim_on2 band_trim_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_nand_band3 band_trim_n3 band_on stack3 vss sg13_lv_nmos w=1u l=0.13u
xn_nand_trim3 stack3 trim_on3 vss vss sg13_lv_nmos w=1u l=0.13u
xp_nand_band3 band_trim_n3 band_on vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_nand_trim3 band_trim_n3 trim_on3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_band_trim_on3 band_trim_on3 band_trim_n3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_band_trim_on3 band_trim_on3 band_trim_n3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* fixed, p side
xfix_p0 p vss cap_cmim w=38.86u l=38.86u
xfix_p1 p vss cap_cmim w=38.86u l=38.86u

* wide trim, p side
xsw_p_trim0 p_trim0 trim_on0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim_p0_0 p p_trim0 cap_cmim w=11.54u l=11.54u
xsw_p_trim1 p_trim1 trim_on1 vss vss sg13_lv_nmos w=1.01u l=0.13u ng=1
xtrim_p1_0 p p_trim1 cap_cmim w=11.54u l=11.54u
xtrim_p1_1 p p_trim1 cap_cmim w=11.54u l=11.54u
xsw_p_trim2 p_trim2 trim_on2 vss vss sg13_lv_nmos w=2.02u l=0.13u ng=1
xtrim_p2_0 p p_trim2 cap_cmim w=11.54u l=11.54u
xtrim_p2_1 p p_trim2 cap_cmim w=11.54u l=11.54u
xtrim_p2_2 p p_trim2 cap_cmim w=11.54u l=11.54u
xtrim_p2_3 p p_trim2 cap_cmim w=11.54u l=11.54u
xsw_p_trim3 p_trim3 trim_on3 vss vss sg13_lv_nmos w=4.03u l=0.13u ng=1
xtrim_p3_0 p p_trim3 cap_cmim w=11.54u l=11.54u
xtrim_p3_1 p p_trim3 cap_cmim w=11.54u l=11.54u
xtrim_p3_2 p p_trim3 cap_cmim w=11.54u l=11.54u
xtrim_p3_3 p p_trim3 cap_cmim w=11.54u l=11.54u
xtrim_p3_4 p p_trim3 cap_cmim w=11.54u l=11.54u
xtrim_p3_5 p p_trim3 cap_cmim w=11.54u l=11.54u
xtrim_p3_6 p p_trim3 cap_cmim w=11.54u l=11.54u
xtrim_p3_7 p p_trim3 cap_cmim w=11.54u l=11.54u

* band section, p side
xsw_p_band p_band band_on vss vss sg13_lv_nmos w=55.17u l=0.13u ng=12
xband_p0 p p_band cap_cmim w=42.83u l=42.83u
xband_p1 p p_band cap_cmim w=42.83u l=42.83u
xband_p2 p p_band cap_cmim w=42.83u l=42.83u
xband_p3 p p_band cap_cmim w=42.83u l=42.83u
xband_p4 p p_band cap_cmim w=42.83u l=42.83u
xband_p5 p p_band cap_cmim w=42.83u l=42.83u
xband_p6 p p_band cap_cmim w=42.83u l=42.83u
xband_p7 p p_band cap_cmim w=42.83u l=42.83u
xsw_p_band_trim0 p_band_trim0 band_trim_on0 vss vss sg13_lv_nmos w=2.14u l=0.13u ng=1
xband_trim_p0_0 p p_band_trim0 cap_cmim w=11.88u l=11.88u
xband_trim_p0_1 p p_band_trim0 cap_cmim w=11.88u l=11.88u
xband_trim_p0_2 p p_band_trim0 cap_cmim w=11.88u l=11.88u
xband_trim_p0_3 p p_band_trim0 cap_cmim w=11.88u l=11.88u
xsw_p_band_trim1 p_band_trim1 band_trim_on1 vss vss sg13_lv_nmos w=4.27u l=0.13u ng=1
xband_trim_p1_0 p p_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_p1_1 p p_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_p1_2 p p_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_p1_3 p p_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_p1_4 p p_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_p1_5 p p_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_p1_6 p p_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_p1_7 p p_band_trim1 cap_cmim w=11.88u l=11.88u
xsw_p_band_trim2 p_band_trim2 band_trim_on2 vss vss sg13_lv_nmos w=8.55u l=0.13u ng=2
xband_trim_p2_0 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_1 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_2 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_3 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_4 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_5 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_6 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_7 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_8 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_9 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_10 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_11 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_12 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_13 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_14 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_p2_15 p p_band_trim2 cap_cmim w=11.88u l=11.88u
xsw_p_band_trim3 p_band_trim3 band_trim_on3 vss vss sg13_lv_nmos w=17.09u l=0.13u ng=4
xband_trim_p3_0 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_1 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_2 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_3 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_4 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_5 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_6 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_7 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_8 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_9 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_10 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_11 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_12 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_13 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_14 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_15 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_16 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_17 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_18 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_19 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_20 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_21 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_22 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_23 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_24 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_25 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_26 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_27 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_28 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_29 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_30 p p_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_p3_31 p p_band_trim3 cap_cmim w=11.88u l=11.88u

* fixed, n side
xfix_n0 n vss cap_cmim w=38.86u l=38.86u
xfix_n1 n vss cap_cmim w=38.86u l=38.86u

* wide trim, n side
xsw_n_trim0 n_trim0 trim_on0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim_n0_0 n n_trim0 cap_cmim w=11.54u l=11.54u
xsw_n_trim1 n_trim1 trim_on1 vss vss sg13_lv_nmos w=1.01u l=0.13u ng=1
xtrim_n1_0 n n_trim1 cap_cmim w=11.54u l=11.54u
xtrim_n1_1 n n_trim1 cap_cmim w=11.54u l=11.54u
xsw_n_trim2 n_trim2 trim_on2 vss vss sg13_lv_nmos w=2.02u l=0.13u ng=1
xtrim_n2_0 n n_trim2 cap_cmim w=11.54u l=11.54u
xtrim_n2_1 n n_trim2 cap_cmim w=11.54u l=11.54u
xtrim_n2_2 n n_trim2 cap_cmim w=11.54u l=11.54u
xtrim_n2_3 n n_trim2 cap_cmim w=11.54u l=11.54u
xsw_n_trim3 n_trim3 trim_on3 vss vss sg13_lv_nmos w=4.03u l=0.13u ng=1
xtrim_n3_0 n n_trim3 cap_cmim w=11.54u l=11.54u
xtrim_n3_1 n n_trim3 cap_cmim w=11.54u l=11.54u
xtrim_n3_2 n n_trim3 cap_cmim w=11.54u l=11.54u
xtrim_n3_3 n n_trim3 cap_cmim w=11.54u l=11.54u
xtrim_n3_4 n n_trim3 cap_cmim w=11.54u l=11.54u
xtrim_n3_5 n n_trim3 cap_cmim w=11.54u l=11.54u
xtrim_n3_6 n n_trim3 cap_cmim w=11.54u l=11.54u
xtrim_n3_7 n n_trim3 cap_cmim w=11.54u l=11.54u

* band section, n side
xsw_n_band n_band band_on vss vss sg13_lv_nmos w=55.17u l=0.13u ng=12
xband_n0 n n_band cap_cmim w=42.83u l=42.83u
xband_n1 n n_band cap_cmim w=42.83u l=42.83u
xband_n2 n n_band cap_cmim w=42.83u l=42.83u
xband_n3 n n_band cap_cmim w=42.83u l=42.83u
xband_n4 n n_band cap_cmim w=42.83u l=42.83u
xband_n5 n n_band cap_cmim w=42.83u l=42.83u
xband_n6 n n_band cap_cmim w=42.83u l=42.83u
xband_n7 n n_band cap_cmim w=42.83u l=42.83u
xsw_n_band_trim0 n_band_trim0 band_trim_on0 vss vss sg13_lv_nmos w=2.14u l=0.13u ng=1
xband_trim_n0_0 n n_band_trim0 cap_cmim w=11.88u l=11.88u
xband_trim_n0_1 n n_band_trim0 cap_cmim w=11.88u l=11.88u
xband_trim_n0_2 n n_band_trim0 cap_cmim w=11.88u l=11.88u
xband_trim_n0_3 n n_band_trim0 cap_cmim w=11.88u l=11.88u
xsw_n_band_trim1 n_band_trim1 band_trim_on1 vss vss sg13_lv_nmos w=4.27u l=0.13u ng=1
xband_trim_n1_0 n n_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_n1_1 n n_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_n1_2 n n_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_n1_3 n n_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_n1_4 n n_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_n1_5 n n_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_n1_6 n n_band_trim1 cap_cmim w=11.88u l=11.88u
xband_trim_n1_7 n n_band_trim1 cap_cmim w=11.88u l=11.88u
xsw_n_band_trim2 n_band_trim2 band_trim_on2 vss vss sg13_lv_nmos w=8.55u l=0.13u ng=2
xband_trim_n2_0 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_1 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_2 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_3 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_4 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_5 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_6 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_7 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_8 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_9 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_10 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_11 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_12 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_13 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_14 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xband_trim_n2_15 n n_band_trim2 cap_cmim w=11.88u l=11.88u
xsw_n_band_trim3 n_band_trim3 band_trim_on3 vss vss sg13_lv_nmos w=17.09u l=0.13u ng=4
xband_trim_n3_0 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_1 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_2 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_3 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_4 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_5 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_6 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_7 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_8 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_9 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_10 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_11 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_12 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_13 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_14 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_15 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_16 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_17 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_18 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_19 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_20 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_21 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_22 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_23 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_24 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_25 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_26 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_27 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_28 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_29 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_30 n n_band_trim3 cap_cmim w=11.88u l=11.88u
xband_trim_n3_31 n n_band_trim3 cap_cmim w=11.88u l=11.88u
.ends tuner_analog_bank
