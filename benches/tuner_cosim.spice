* tuner: the controller's gate netlist in Icarus, bridged to the analog cells
* The compiled netlist is $ROOT/build/tuner/tuner_cosim.vvp, which make logic writes.
* The defaults are sg13g2_dfrbpq_1's Q pin in the typical library (sg13g2_stdcell_typ_1p20V_25C, first row and
* column of each table: 18.6 ps input slew, 1 fF load). A testbench at a slow or fast corner passes the values of
* the slow or fast library. rise and fall are the liberty's 20-80 % transitions, delay is the mean of cell_rise
* and cell_fall, and rout is the mean slope of the two transition tables over their first two loads, over ln 4.
.subckt tuner clk rst_n tune auto pd trim0 trim1 trim2 trim3 comp code0 code1 code2 code3
+ master_code0 master_code1 master_code2 master_code3 reset chop zero strobe rest done vdd vss
+ rise=17.16p fall=14.55p delay=155.3p rout=2.42k

* inputs, one threshold at half the supply
ain [clk rst_n tune auto pd trim0 trim1 trim2 trim3 comp] [dclk drst_n dtune dauto dpd dtrim0 dtrim1 dtrim2 dtrim3 dcomp] in_bridge
.model in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

actl [dclk drst_n dtune dauto dpd dtrim0 dtrim1 dtrim2 dtrim3 dcomp]
+ [dcode0 dcode1 dcode2 dcode3 dmaster_code0 dmaster_code1 dmaster_code2 dmaster_code3 dreset dchop dzero dstrobe drest ddone] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/tuner/tuner_cosim.vvp"] delay={delay}

* outputs, the corner's supply through the flip-flop's output resistance
* A bridge ramps linearly over the whole swing, so the 20-80 % transitions are stretched by 1 / 0.6.
aout [dcode0 dcode1 dcode2 dcode3 dmaster_code0 dmaster_code1 dmaster_code2 dmaster_code3 dreset dchop dzero dstrobe drest ddone]
+ [qcode0 qcode1 qcode2 qcode3 qmaster_code0 qmaster_code1 qmaster_code2 qmaster_code3 qreset qchop qzero qstrobe qrest qdone] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={rise/0.6} t_fall={fall/0.6})
rcode0 qcode0 code0 {rout}
rcode1 qcode1 code1 {rout}
rcode2 qcode2 code2 {rout}
rcode3 qcode3 code3 {rout}
rmaster_code0 qmaster_code0 master_code0 {rout}
rmaster_code1 qmaster_code1 master_code1 {rout}
rmaster_code2 qmaster_code2 master_code2 {rout}
rmaster_code3 qmaster_code3 master_code3 {rout}
rreset qreset reset {rout}
rchop qchop chop {rout}
rzero qzero zero {rout}
rstrobe qstrobe strobe {rout}
rrest qrest rest {rout}
rdone qdone done {rout}
.ends tuner
