* bias: one mirror tree from the reference current
.subckt bias iref pd vcm vbp vbpc vbn vbnc vdd vss

* power-down control
xmdn pd_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u       ; static, so near minimum
xmdp pd_n pd vdd vdd sg13_lv_pmos w=1u l=0.13u

* reference input, opened and clamped in power-down
* The pin is returned to vdd rather than left open, so the reference source circulates through
* the clamp and the pin stays within millivolts of vdd. The series switch is a pmos with its body
* on the pin, because an nmos with its source near 0.57 V could not pass 10 uA at ss_cold.
xmsi ref pd iref iref sg13_lv_pmos w=10u l=0.13u ng=2  ; 10 uA at under 30 mV, the drop is outside the tree
xmci iref pd_n vdd vdd sg13_lv_pmos w=4u l=0.13u       ; takes the 10 uA with the pin under 5 mV above vdd
xmcr ref pd vss vss sg13_lv_nmos w=0.5u l=0.13u        ; no current, g, vbn and vbnc follow through their resistors

* reference, low-voltage cascode with the level shift in its own branch
* Every level comes from the reference current alone, so the tree cannot
* rest in a zero-current state after the supply ramp.
xrn ref g vss rppd w=0.5u l=26u                        ; 10 uA, cascode gates 0.15 V above the sinks
xmrk g ref r1 vss sg13_lv_nmos w=10u l=0.5u ng=2       ; density of the fold cascodes
xmra r1 g r1b vss sg13_lv_nmos w=15u l=2u ng=3         ; 10 uA in three stacked sink-finger triples
xmrb r1b g r1c vss sg13_lv_nmos w=15u l=2u ng=3
xmrc r1c g vss vss sg13_lv_nmos w=15u l=2u ng=3

* gate line filters, corner near 10 MHz
xrf g vbn vss rppd w=0.5u l=28u                        ; no dc current, vbn equals the diode gate
xcf vbn vss cap_cmim w=25u l=25u                       ; 0.95 pF
xrfc ref vbnc vss rppd w=0.5u l=28u
xcfc vbnc vss cap_cmim w=25u l=25u

* pmos lines to vdd in power-down
xmcp vbp pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u        ; no current once the mirrors are off
xmcc vbpc pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u

* mirror stacks tied in power-down
* Each stack's end node would otherwise sit between off devices only. The middle nodes of a stack
* follow through its own channels.
xmtr1 r1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u        ; off in operation, pA against the 10 uA branch
xmtr2 r2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xmtq1 q1 pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u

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
xrb vcm vcm_s vss rppd w=0.5u l=92.4u
xmsv vcm_s pd_n vss vss sg13_lv_nmos w=4u l=0.13u      ; series, under 300 ohm against 53 kOhm
* The open divider leaves vcm on the replica diode alone, so vcm is tied to vdd in power-down.
* A tie to vss would draw about 25 uA through that diode.
xmtv vcm pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.5u       ; 0.2 nA off at ff_hot, a few uV on the divider
xcv vcm vss cap_cmim w=20u l=20u                       ; 0.6 pF, quiet reference for eight amplifiers
.ends bias
