* startup: common-mode settling after a 1 us supply ramp
.include cells/integrator.spice
.include cells/secleap.spice

* supply and reference
vsup vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* idle source
rsp inp 0 200k
rsn inn 0 200k
csp inp 0 0.2p
csn inn 0 0.2p

* narrow band, code 15: the heaviest nodes settle last
xdut inp inn outp outn vdd vdd vdd vdd vdd iref vdd 0 secleap

* load
vlp outp lp 0
vln outn ln 0
xrlp lp lm 0 rppd w=2u l=17.5u
xrln ln lm 0 rppd w=2u l=17.5u
clp outp 0 0.2p
cln outn 0 0.2p

.control
save inp inn outp outn xdut.xcore.n2p xdut.xcore.n2n xdut.xcore.n3p xdut.xcore.n3n xdut.xcore.n4p xdut.xcore.n4n xdut.vcm
tran 20n 30u 0 20n
let last = length(time) - 1
let cm1 = (v(inp) + v(inn)) / 2
let cm2 = (v(xdut.xcore.n2p) + v(xdut.xcore.n2n)) / 2
let cm3 = (v(xdut.xcore.n3p) + v(xdut.xcore.n3n)) / 2
let cm4 = (v(xdut.xcore.n4p) + v(xdut.xcore.n4n)) / 2
let cm5 = (v(outp) + v(outn)) / 2
let err1 = abs(cm1 - cm1[last])
let err2 = abs(cm2 - cm2[last])
let err3 = abs(cm3 - cm3[last])
let err4 = abs(cm4 - cm4[last])
let err5 = abs(cm5 - cm5[last])
meas tran settle_node1 when err1=0.02 cross=last
meas tran settle_node2 when err2=0.02 cross=last
meas tran settle_node3 when err3=0.02 cross=last
meas tran settle_node4 when err4=0.02 cross=last
meas tran settle_output when err5=0.02 cross=last
let settle_us = 1e6 * max(max(max(settle_node1, settle_node2), max(settle_node3, settle_node4)), settle_output)
echo "settle_us = $&settle_us"
.endc
.end
