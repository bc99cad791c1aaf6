* ota: fully balanced folded-cascode transconductor with rppd degeneration and
* resistive-averaging cmfb; the error amplifier output is the port cmc
.subckt ota inp inn outp outn cmc vcm vbp vbpc vbn vbnc vdd vss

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

* wire loads
xwp outp vss cparasitic c=15f
xwn outn vss cparasitic c=15f
xwf1 fp vss cparasitic c=10f
xwf2 fn vss cparasitic c=10f
.ends ota
