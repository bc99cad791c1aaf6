* integrator: one node's capacitor bank and the units that drive it, with
* their cmc ports joined so that one common-mode loop holds the node
.subckt integrator ina_p ina_n inb_p inb_n p n vcm vbp vbpc vbn vbnc band trim0 trim1 trim2 trim3 vdd vss c0=1p cpar=0.3p
xua ina_p ina_n p n cmc vcm vbp vbpc vbn vbnc vdd vss ota
xub inb_p inb_n p n cmc vcm vbp vbpc vbn vbnc vdd vss ota
xbank p n band trim0 trim1 trim2 trim3 vdd vss capbank c0={c0} cpar={cpar}

* node wiring
xwp p vss cparasitic c=30f
xwn n vss cparasitic c=30f
xwc cmc vss cparasitic c=10f
.ends integrator

* integrator 4 holds one unit
.subckt integrator_single ina_p ina_n p n vcm vbp vbpc vbn vbnc band trim0 trim1 trim2 trim3 vdd vss c0=1p cpar=0.3p
xua ina_p ina_n p n cmc vcm vbp vbpc vbn vbnc vdd vss ota
xbank p n band trim0 trim1 trim2 trim3 vdd vss capbank c0={c0} cpar={cpar}

* node wiring
xwp p vss cparasitic c=30f
xwn n vss cparasitic c=30f
.ends integrator_single
