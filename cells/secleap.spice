* secleap: fourth-order current-mode leap-frog lowpass
* Minus signs are crossed input wires. The core brings out each integrator's
* vcm so that the cmfb testbench can break one loop at a time.
.subckt secleap_core inp inn outp outn band trim0 trim1 trim2 trim3 iref pd vdd vss vcmb vcm1 vcm2 vcm3 vcm4 vcmo vbp vbpc vbn vbnc
xbias iref pd vcmb vbp vbpc vbn vbnc vdd vss bias

* node 1: U1d (damping) and U2b
xi1 inn inp n2n n2p inp inn vcm1 vbp vbpc vbn vbnc band trim0 trim1 trim2 trim3 vdd vss integrator1

* node 2: U1f and U3b
xi2 inp inn n3n n3p n2p n2n vcm2 vbp vbpc vbn vbnc band trim0 trim1 trim2 trim3 vdd vss integrator c0=4.893p cpar=0.35p

* node 3: U2f and U4b
xi3 n2p n2n n4n n4p n3p n3n vcm3 vbp vbpc vbn vbnc band trim0 trim1 trim2 trim3 vdd vss integrator c0=7.130p cpar=0.35p

* node 4: U3f
xi4 n3p n3n n4p n4n vcm4 vbp vbpc vbn vbnc band trim0 trim1 trim2 trim3 vdd vss integrator_single c0=6.924p cpar=0.3p

* output stage U4o
xuo n4p n4n outp outn cmco vcmo vbp vbpc vbn vbnc vdd vss ota
xwc cmco vss cparasitic c=10f

* node pairs tied to vss in power-down
* Off in operation, each adds about 0.5 fF and 0.6 nS at ff_hot to its side, against node 1's
* 2.4 pF and a unit's 2.7 uS.
xtie1p inp pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xtie1n inn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xtie2p n2p pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xtie2n n2n pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xtie3p n3p pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xtie3n n3n pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xtie4p n4p pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xtie4n n4n pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xtieop outp pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xtieon outn pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* bias wiring
xwv vcmb vss cparasitic c=50f
.ends secleap_core

* the filter alone, as every filter testbench runs it
.subckt secleap_filter inp inn outp outn band trim0 trim1 trim2 trim3 iref vdd vss
xcore inp inn outp outn band trim0 trim1 trim2 trim3 iref vss vdd vss vcm vcm vcm vcm vcm vcm vbp vbpc vbn vbnc secleap_core
.ends secleap_filter

* top: the filter with its tuning loop
* The banks take the controller's code, which is the trim pins with auto low.
.subckt secleap inp inn outp outn band trim0 trim1 trim2 trim3 iref pd clk rst_n tune auto done vdd vss
xcore inp inn outp outn band code0 code1 code2 code3 iref pd vdd vss vcm vcm vcm vcm vcm vcm vbp vbpc vbn vbnc secleap_core
xladder vr_p vr_n vr_c th_p th_n rest vcm vbp vbn vdd vss tuner_ladder
xmaster vr_p vr_n vr_c mp mn master_code0 master_code1 master_code2 master_code3 reset chop strobe vcm vbp vbpc vbn vbnc vdd vss tuner_master
xcomparator mp mn th_p th_n zero strobe rest comp vbp vbn vdd vss tuner_comparator
xlogic clk rst_n tune auto pd trim0 trim1 trim2 trim3 comp code0 code1 code2 code3 master_code0 master_code1 master_code2 master_code3 reset chop zero strobe rest done vdd vss tuner

* master bank tied to vss in power-down
xtiemp mp pd vss vss sg13_lv_nmos w=0.5u l=0.13u       ; a few uV of leakage over the 200 ns window on 33 pF
xtiemn mn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends secleap
