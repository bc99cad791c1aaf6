* startup_pd: common-mode settling after pd falls, DC supplies
.include cells/integrator.spice
.include cells/secleap.spice

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg

* pd high from the start, falling at 2 us
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

* idle source
rsp inp 0 200k
rsn inn 0 200k
csp inp 0 0.2p
csn inn 0 0.2p

* narrow band, code 15, the heaviest nodes as in the start-up testbench
vband band 0 {vdd}
vtrim trim 0 {vdd}

xdut inp inn outp outn band trim trim trim trim iref pd vdd 0 vcm vcm vcm vcm vcm vcm vbp vbpc vbn vbnc secleap_core

* load
vlp outp lp 0
vln outn ln 0
xrlp lp lm 0 rppd w=2u l=17.5u
xrln ln lm 0 rppd w=2u l=17.5u
clp outp 0 0.2p
cln outn 0 0.2p

.control
save inp inn outp outn xdut.n2p xdut.n2n xdut.n3p xdut.n3n xdut.n4p xdut.n4n vcm vsup#branch
tran 20n 32u 0 20n
let last = length(time) - 1
let cm1 = (v(inp) + v(inn)) / 2
let cm2 = (v(xdut.n2p) + v(xdut.n2n)) / 2
let cm3 = (v(xdut.n3p) + v(xdut.n3n)) / 2
let cm4 = (v(xdut.n4p) + v(xdut.n4n)) / 2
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
let settle_us = 1e6 * (max(max(max(settle_node1, settle_node2), max(settle_node3, settle_node4)), settle_output) - 2e-6)

* end state
let vcm_end = v(vcm)[last]
let offset1 = 1e3 * (cm1[last] - vcm_end)
let offset2 = 1e3 * (cm2[last] - vcm_end)
let offset3 = 1e3 * (cm3[last] - vcm_end)
let offset4 = 1e3 * (cm4[last] - vcm_end)
let offset5 = 1e3 * (cm5[last] - vcm_end)
let end_cm_offset_mv = max(max(max(abs(offset1), abs(offset2)), max(abs(offset3), abs(offset4))), abs(offset5))
let isup = -vsup#branch
meas tran isup_start avg isup from=1u to=2u
meas tran isup_end avg isup from=30u to=32u
let start_supply_ua = 1e6 * isup_start
let end_supply_ua = 1e6 * isup_end
echo "end_cm_offset_mv = $&end_cm_offset_mv"
echo "start_supply_ua = $&start_supply_ua"
echo "end_supply_ua = $&end_supply_ua"

* settle_us only from a right end state
* A common mode that never left its powered-down level would cross 20 mV of itself at once,
* so the run must also end near vcm with the tree drawing its current.
let wrong = 0
if end_cm_offset_mv > 60
  echo "wrong end state: common mode ends $&offset1 $&offset2 $&offset3 $&offset4 $&offset5 mV from vcm at nodes 1 to 4 and the output, more than 60 mV"
  let wrong = 1
end
if isup_end < 100 * isup_start
  echo "wrong end state: supply current ends at $&end_supply_ua uA against $&start_supply_ua uA while powered down"
  let wrong = 1
end
if wrong = 0
  echo "settle_us = $&settle_us"
end
.endc
.end
