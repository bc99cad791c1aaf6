* bias: one mirror tree from the reference current
.subckt bias iref vcm vbp vbpc vbn vbnc vdd vss

* reference diode, cascoded like the fold sinks
xmrk iref vbnc r1 vss sg13_lv_nmos w=10u l=0.5u ng=2   ; density of the fold cascodes
xmr r1 iref vss vss sg13_lv_nmos w=1.25u l=1u          ; 10 uA, one sink finger

* sink gate line filter, corner near 10 kHz
xrf iref vbn vss rppd w=0.5u l=28u                     ; no dc current, vbn equals the diode gate
xcf vbn vss cap_cmim w=25u l=25u                       ; 0.95 pF

* pmos reference and cascode level
xm1 vbpc iref vss vss sg13_lv_nmos w=2.5u l=1u ng=2    ; 20 uA
xrp vbp vbpc vss rppd w=0.5u l=28u                     ; 15 kOhm, 0.3 V below vbp
xmpk vbp vbpc q1 vdd sg13_lv_pmos w=10u l=0.5u ng=2    ; density of the output cascodes
xmp q1 vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=3        ; three tail fingers at 20 uA

* nmos cascode level
xm3 vbnc vbp vdd vdd sg13_lv_pmos w=7.5u l=1u ng=3     ; 10 uA
xrn vbnc nx vss rppd w=0.5u l=18u                      ; sinks sit 50 mV above vdsat
xmx nx nx vss vss sg13_lv_nmos w=1.25u l=1u

* common-mode level, 0.63 of vdd less the input-pair vsg
xmi u u vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3         ; input-pair replica, body on source
xrt u vcm vss rppd w=0.5u l=52u
xrb vcm vss vss rppd w=0.5u l=90u
xcv vcm vss cap_cmim w=20u l=20u                       ; 0.6 pF, quiet reference for eight amplifiers
.ends bias
