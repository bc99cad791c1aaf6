* tuner_analog: one master trial at code 6 on the drawn cell, bias from the tree
.include cells/bias.spice
.include cells/tuner_analog.spice

* supply and reference, ramped as at power-up
vsup vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg
xbias iref 0 vcm vbp vbpc vbn vbnc vdd 0 bias

* controls through the logic's output resistance
* The trial starts 7.1 us in, as long after the wake as the controller's wait. Zeroing ends at 7.5 us,
* the chopper swaps at 7.6 us and the latch is strobed at 7.7 us, one period before the window closes.
vreset reset_drive 0 pwl(0 {vdd} 7.5u {vdd} 7.5002u 0 7.725u 0 7.7252u {vdd})
rreset reset_drive reset 50
vzero zero_drive 0 pwl(0 {vdd} 7.5u {vdd} 7.5002u 0 7.725u 0 7.7252u {vdd})
rzero zero_drive zero 50
vchop chop_drive 0 pwl(0 0 7.6u 0 7.6002u {vdd} 7.725u {vdd} 7.7252u 0)
rchop chop_drive chop 50
vstrobe strobe_drive 0 pwl(0 0 7.7u 0 7.7002u {vdd} 7.725u {vdd} 7.7252u 0)
rstrobe strobe_drive strobe 50
vrest rest_drive 0 pwl(0 {vdd} 1.1u {vdd} 1.1002u 0)
rrest rest_drive rest 50
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 0

xdut code0 code1 code2 code3 reset chop strobe zero rest comp vcm vbp vbpc vbn vbnc vdd 0 tuner_analog

.control
save xdut.mp xdut.mn xdut.th_p xdut.th_n comp
tran 2.5n 7.75u
let vdiff = v(xdut.mp) - v(xdut.mn)
let vthreshold = v(xdut.th_p) - v(xdut.th_n)
meas tran vd find vdiff at=7.7125u
meas tran vth find vthreshold at=7.7u
let margin = 100 * (vd / vth - 1)
print margin
.endc
.end
