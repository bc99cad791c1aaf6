* tuner_comparator: sampled threshold, four auto-zeroed gain stages and a strobed latch
.subckt tuner_comparator mp mn th_p th_n zero strobe rest comp vbp vbn vdd vss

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

* wire loads
xwbp bottom_p vss cparasitic c=10f
xwbn bottom_n vss cparasitic c=10f
xwi1p in1_p vss cparasitic c=5f
xwi1n in1_n vss cparasitic c=5f
xwo1p out1_p vss cparasitic c=3f
xwo1n out1_n vss cparasitic c=3f
xwo2p out2_p vss cparasitic c=3f
xwo2n out2_n vss cparasitic c=3f
xwo3p out3_p vss cparasitic c=3f
xwo3n out3_n vss cparasitic c=3f
xwo4p out4_p vss cparasitic c=3f
xwo4n out4_n vss cparasitic c=3f
xwlp latch_p vss cparasitic c=3f
xwln latch_n vss cparasitic c=3f
xwc comp vss cparasitic c=10f
.ends tuner_comparator
