* ota: port transconductance of one unit into a floating load
vsup vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
xbias iref 0 vcm vbp vbpc vbn vbnc vdd 0 bias

* differential drive about vcm
vip inp vcm 0 ac 0.5
vin inn vcm 0 ac -0.5
xdut inp inn outp outn cmc vcm vbp vbpc vbn vbnc vdd 0 ota

* floating short, as a capacitor node looks at 10 MHz
vlp outp lm 0
vln outn lm 0

.control
op
let cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "cm_error_mv = $&cm_error_mv"
ac dec 20 100k 100meg
let g = (i(vlp) - i(vln)) / 2
let gmag = mag(g)
let gphase = 180 / pi * ph(g)
meas ac g_1mhz find gmag at=1e6
meas ac phase_10mhz_deg find gphase at=10e6
let g_us = g_1mhz * 1e6
echo "g_us = $&g_us"
.endc
.end
