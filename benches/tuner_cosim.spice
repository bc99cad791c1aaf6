* tuner: the controller's gate netlist in Icarus, bridged to the analog cells
* The compiled netlist is $ROOT/build/tuner/tuner_cosim.vvp, which make logic writes.
.subckt tuner clk rst_n tune auto pd trim0 trim1 trim2 trim3 comp code0 code1 code2 code3
+ master_code0 master_code1 master_code2 master_code3 reset chop zero strobe rest done vdd vss

* inputs, one threshold at half the supply
ain [clk rst_n tune auto pd trim0 trim1 trim2 trim3 comp] [dclk drst_n dtune dauto dpd dtrim0 dtrim1 dtrim2 dtrim3 dcomp] in_bridge
.model in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

actl [dclk drst_n dtune dauto dpd dtrim0 dtrim1 dtrim2 dtrim3 dcomp]
+ [dcode0 dcode1 dcode2 dcode3 dmaster_code0 dmaster_code1 dmaster_code2 dmaster_code3 dreset dchop dzero dstrobe drest ddone] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/tuner/tuner_cosim.vvp"]

* outputs, the supply through a flip-flop's output resistance with its edge times
aout [dcode0 dcode1 dcode2 dcode3 dmaster_code0 dmaster_code1 dmaster_code2 dmaster_code3 dreset dchop dzero dstrobe drest ddone]
+ [qcode0 qcode1 qcode2 qcode3 qmaster_code0 qmaster_code1 qmaster_code2 qmaster_code3 qreset qchop qzero qstrobe qrest qdone] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
rcode0 qcode0 code0 1k
rcode1 qcode1 code1 1k
rcode2 qcode2 code2 1k
rcode3 qcode3 code3 1k
rmaster_code0 qmaster_code0 master_code0 1k
rmaster_code1 qmaster_code1 master_code1 1k
rmaster_code2 qmaster_code2 master_code2 1k
rmaster_code3 qmaster_code3 master_code3 1k
rreset qreset reset 1k
rchop qchop chop 1k
rzero qzero zero 1k
rstrobe qstrobe strobe 1k
rrest qrest rest 1k
rdone qdone done 1k
.ends tuner
