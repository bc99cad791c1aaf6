* integrator1: phase of the node-1 integrator at 10 MHz, wide band, code 6
.include cells/bias.spice
vsup vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
xbias iref 0 vcm vbp vbpc vbn vbnc vdd 0 bias

* drive into U2b's input about vcm
vip inbp vcm 0 ac 0.5
vin inbn vcm 0 ac -0.5

* U1d holds the node at dc only
* Its input reaches the node through a low-pass far below the band, so at 10 MHz the
* node integrates U2b's current and U1d adds only its output conductance.
rfp p fp 10meg
rfn n fn 10meg
cfp fp vcm 1u
cfn fn vcm 1u

xdut fn fp inbp inbn p n vcm vbp vbpc vbn vbnc 0 0 vdd vdd 0 vdd 0 integrator1

.control
op
let cm_error_mv = 1e3 * ((v(p) + v(n)) / 2 - v(vcm))
echo "cm_error_mv = $&cm_error_mv"
ac lin 1 10meg 10meg
let h = v(p) - v(n)
let phase_error_deg = 180 / pi * ph(h) + 90
echo "phase_error_deg = $&phase_error_deg"
.endc
.end
