* integrator1: drawn integrator of node 1 (U1d, U2b and bank 1)
* The unit is ota without its estimated wire loads, and the bank is capbank at node 1's values
* (c0 = 1.729p, cpar = 0.857p, kband = 4.51) with sizes rounded to the drawing grid.
.subckt integrator1 ina_p ina_n inb_p inb_n p n vcm vbp vbpc vbn vbnc band trim0 trim1 trim2 trim3 vdd vss
xua ina_p ina_n p n cmc vcm vbp vbpc vbn vbnc vdd vss integrator1_unit
xub inb_p inb_n p n cmc vcm vbp vbpc vbn vbnc vdd vss integrator1_unit
xbank p n band trim0 trim1 trim2 trim3 vdd vss integrator1_bank
.ends integrator1

.subckt integrator1_unit inp inn outp outn cmc vcm vbp vbpc vbn vbnc vdd vss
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
.ends integrator1_unit

.subckt integrator1_bank p n band trim0 trim1 trim2 trim3 vdd vss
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
xfix_p0 p vss cap_cmim w=16.995u l=16.995u
xfix_p1 p vss cap_cmim w=16.995u l=16.995u

* wide trim, p side
xsw_p_trim0 p_trim0 trim_on0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim_p0_0 p p_trim0 cap_cmim w=6.84u l=6.84u
xsw_p_trim1 p_trim1 trim_on1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim_p1_0 p p_trim1 cap_cmim w=6.84u l=6.84u
xtrim_p1_1 p p_trim1 cap_cmim w=6.84u l=6.84u
xsw_p_trim2 p_trim2 trim_on2 vss vss sg13_lv_nmos w=0.71u l=0.13u ng=1
xtrim_p2_0 p p_trim2 cap_cmim w=6.84u l=6.84u
xtrim_p2_1 p p_trim2 cap_cmim w=6.84u l=6.84u
xtrim_p2_2 p p_trim2 cap_cmim w=6.84u l=6.84u
xtrim_p2_3 p p_trim2 cap_cmim w=6.84u l=6.84u
xsw_p_trim3 p_trim3 trim_on3 vss vss sg13_lv_nmos w=1.42u l=0.13u ng=1
xtrim_p3_0 p p_trim3 cap_cmim w=6.84u l=6.84u
xtrim_p3_1 p p_trim3 cap_cmim w=6.84u l=6.84u
xtrim_p3_2 p p_trim3 cap_cmim w=6.84u l=6.84u
xtrim_p3_3 p p_trim3 cap_cmim w=6.84u l=6.84u
xtrim_p3_4 p p_trim3 cap_cmim w=6.84u l=6.84u
xtrim_p3_5 p p_trim3 cap_cmim w=6.84u l=6.84u
xtrim_p3_6 p p_trim3 cap_cmim w=6.84u l=6.84u
xtrim_p3_7 p p_trim3 cap_cmim w=6.84u l=6.84u

* band section, p side
xsw_p_band p_band band_on vss vss sg13_lv_nmos w=19.49u l=0.13u ng=4
xband_p0 p p_band cap_cmim w=25.44u l=25.44u
xband_p1 p p_band cap_cmim w=25.44u l=25.44u
xband_p2 p p_band cap_cmim w=25.44u l=25.44u
xband_p3 p p_band cap_cmim w=25.44u l=25.44u
xband_p4 p p_band cap_cmim w=25.44u l=25.44u
xband_p5 p p_band cap_cmim w=25.44u l=25.44u
xband_p6 p p_band cap_cmim w=25.44u l=25.44u
xband_p7 p p_band cap_cmim w=25.44u l=25.44u
xsw_p_band_trim0 p_band_trim0 band_trim_on0 vss vss sg13_lv_nmos w=0.76u l=0.13u ng=1
xband_trim_p0_0 p p_band_trim0 cap_cmim w=7.04u l=7.04u
xband_trim_p0_1 p p_band_trim0 cap_cmim w=7.04u l=7.04u
xband_trim_p0_2 p p_band_trim0 cap_cmim w=7.04u l=7.04u
xband_trim_p0_3 p p_band_trim0 cap_cmim w=7.04u l=7.04u
xsw_p_band_trim1 p_band_trim1 band_trim_on1 vss vss sg13_lv_nmos w=1.51u l=0.13u ng=1
xband_trim_p1_0 p p_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_p1_1 p p_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_p1_2 p p_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_p1_3 p p_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_p1_4 p p_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_p1_5 p p_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_p1_6 p p_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_p1_7 p p_band_trim1 cap_cmim w=7.04u l=7.04u
xsw_p_band_trim2 p_band_trim2 band_trim_on2 vss vss sg13_lv_nmos w=3.02u l=0.13u ng=1
xband_trim_p2_0 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_1 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_2 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_3 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_4 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_5 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_6 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_7 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_8 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_9 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_10 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_11 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_12 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_13 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_14 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_p2_15 p p_band_trim2 cap_cmim w=7.04u l=7.04u
xsw_p_band_trim3 p_band_trim3 band_trim_on3 vss vss sg13_lv_nmos w=6.04u l=0.13u ng=2
xband_trim_p3_0 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_1 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_2 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_3 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_4 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_5 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_6 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_7 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_8 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_9 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_10 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_11 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_12 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_13 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_14 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_15 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_16 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_17 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_18 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_19 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_20 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_21 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_22 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_23 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_24 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_25 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_26 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_27 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_28 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_29 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_30 p p_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_p3_31 p p_band_trim3 cap_cmim w=7.04u l=7.04u

* fixed, n side
xfix_n0 n vss cap_cmim w=16.995u l=16.995u
xfix_n1 n vss cap_cmim w=16.995u l=16.995u

* wide trim, n side
xsw_n_trim0 n_trim0 trim_on0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim_n0_0 n n_trim0 cap_cmim w=6.84u l=6.84u
xsw_n_trim1 n_trim1 trim_on1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim_n1_0 n n_trim1 cap_cmim w=6.84u l=6.84u
xtrim_n1_1 n n_trim1 cap_cmim w=6.84u l=6.84u
xsw_n_trim2 n_trim2 trim_on2 vss vss sg13_lv_nmos w=0.71u l=0.13u ng=1
xtrim_n2_0 n n_trim2 cap_cmim w=6.84u l=6.84u
xtrim_n2_1 n n_trim2 cap_cmim w=6.84u l=6.84u
xtrim_n2_2 n n_trim2 cap_cmim w=6.84u l=6.84u
xtrim_n2_3 n n_trim2 cap_cmim w=6.84u l=6.84u
xsw_n_trim3 n_trim3 trim_on3 vss vss sg13_lv_nmos w=1.42u l=0.13u ng=1
xtrim_n3_0 n n_trim3 cap_cmim w=6.84u l=6.84u
xtrim_n3_1 n n_trim3 cap_cmim w=6.84u l=6.84u
xtrim_n3_2 n n_trim3 cap_cmim w=6.84u l=6.84u
xtrim_n3_3 n n_trim3 cap_cmim w=6.84u l=6.84u
xtrim_n3_4 n n_trim3 cap_cmim w=6.84u l=6.84u
xtrim_n3_5 n n_trim3 cap_cmim w=6.84u l=6.84u
xtrim_n3_6 n n_trim3 cap_cmim w=6.84u l=6.84u
xtrim_n3_7 n n_trim3 cap_cmim w=6.84u l=6.84u

* band section, n side
xsw_n_band n_band band_on vss vss sg13_lv_nmos w=19.49u l=0.13u ng=4
xband_n0 n n_band cap_cmim w=25.44u l=25.44u
xband_n1 n n_band cap_cmim w=25.44u l=25.44u
xband_n2 n n_band cap_cmim w=25.44u l=25.44u
xband_n3 n n_band cap_cmim w=25.44u l=25.44u
xband_n4 n n_band cap_cmim w=25.44u l=25.44u
xband_n5 n n_band cap_cmim w=25.44u l=25.44u
xband_n6 n n_band cap_cmim w=25.44u l=25.44u
xband_n7 n n_band cap_cmim w=25.44u l=25.44u
xsw_n_band_trim0 n_band_trim0 band_trim_on0 vss vss sg13_lv_nmos w=0.76u l=0.13u ng=1
xband_trim_n0_0 n n_band_trim0 cap_cmim w=7.04u l=7.04u
xband_trim_n0_1 n n_band_trim0 cap_cmim w=7.04u l=7.04u
xband_trim_n0_2 n n_band_trim0 cap_cmim w=7.04u l=7.04u
xband_trim_n0_3 n n_band_trim0 cap_cmim w=7.04u l=7.04u
xsw_n_band_trim1 n_band_trim1 band_trim_on1 vss vss sg13_lv_nmos w=1.51u l=0.13u ng=1
xband_trim_n1_0 n n_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_n1_1 n n_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_n1_2 n n_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_n1_3 n n_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_n1_4 n n_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_n1_5 n n_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_n1_6 n n_band_trim1 cap_cmim w=7.04u l=7.04u
xband_trim_n1_7 n n_band_trim1 cap_cmim w=7.04u l=7.04u
xsw_n_band_trim2 n_band_trim2 band_trim_on2 vss vss sg13_lv_nmos w=3.02u l=0.13u ng=1
xband_trim_n2_0 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_1 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_2 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_3 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_4 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_5 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_6 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_7 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_8 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_9 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_10 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_11 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_12 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_13 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_14 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xband_trim_n2_15 n n_band_trim2 cap_cmim w=7.04u l=7.04u
xsw_n_band_trim3 n_band_trim3 band_trim_on3 vss vss sg13_lv_nmos w=6.04u l=0.13u ng=2
xband_trim_n3_0 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_1 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_2 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_3 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_4 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_5 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_6 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_7 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_8 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_9 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_10 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_11 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_12 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_13 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_14 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_15 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_16 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_17 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_18 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_19 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_20 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_21 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_22 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_23 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_24 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_25 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_26 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_27 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_28 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_29 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_30 n n_band_trim3 cap_cmim w=7.04u l=7.04u
xband_trim_n3_31 n n_band_trim3 cap_cmim w=7.04u l=7.04u
.ends integrator1_bank
