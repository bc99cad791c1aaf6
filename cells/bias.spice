* bias: one mirror tree from the reference current
.subckt bias iref vcm vbp vbpc vbn vbnc vdd vss

* reference, low-voltage cascode with the level shift in its own branch
* Every level comes from the reference current alone, so the tree cannot
* rest in a zero-current state after the supply ramp.
xrn iref g vss rppd w=0.5u l=26u                       ; 10 uA, cascode gates 0.15 V above the sinks
xmrk g iref r1 vss sg13_lv_nmos w=10u l=0.5u ng=2      ; density of the fold cascodes
xmra r1 g r1b vss sg13_lv_nmos w=15u l=2u ng=3         ; 10 uA in three stacked sink-finger triples
xmrb r1b g r1c vss sg13_lv_nmos w=15u l=2u ng=3
xmrc r1c g vss vss sg13_lv_nmos w=15u l=2u ng=3

* gate line filters, corner near 10 MHz
xrf g vbn vss rppd w=0.5u l=28u                        ; no dc current, vbn equals the diode gate
xcf vbn vss cap_cmim w=25u l=25u                       ; 0.95 pF
xrfc iref vbnc vss rppd w=0.5u l=28u
xcfc vbnc vss cap_cmim w=25u l=25u

* pmos reference, both mirrors cascoded so the tree holds its ratios over corners
xm1a r2 vbn r2b vss sg13_lv_nmos w=30u l=2u ng=6       ; 20 uA, stacked as the reference
xm1b r2b vbn r2c vss sg13_lv_nmos w=30u l=2u ng=6
xm1c r2c vbn vss vss sg13_lv_nmos w=30u l=2u ng=6
xm1k vbp vbnc r2 vss sg13_lv_nmos w=20u l=0.5u ng=4    ; density of the fold cascodes
xmpk vbp vbpc q1 vdd sg13_lv_pmos w=10u l=0.5u ng=2    ; density of the output cascodes
xmpa q1 vbp q1b vdd sg13_lv_pmos w=120u l=2u ng=12    ; 20 uA, two stacked tail-finger dozens
xmpb q1b vbp vdd vdd sg13_lv_pmos w=120u l=2u ng=12

* pmos cascode level
xrp vdd pc vss rppd w=0.5u l=50u                       ; 28 kOhm, tops sit over 0.1 V above vdsat
xmpc pc vbpc vbpc vdd sg13_lv_pmos w=5u l=0.5u         ; cascode density at 10 uA
xm2 vbpc vbn vss vss sg13_lv_nmos w=5u l=2u            ; 10 uA

* common-mode level, 0.67 of vdd less the input-pair vsg
xmi u u vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3         ; input-pair replica, body on source
xrt u vcm vss rppd w=0.5u l=45u
xrb vcm vss vss rppd w=0.5u l=92.4u
xcv vcm vss cap_cmim w=20u l=20u                       ; 0.6 pF, quiet reference for eight amplifiers
.ends bias
