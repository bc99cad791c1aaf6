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

* band and trim pins
* Each pin follows vdd through a gain of 0 or 1, so it ramps with the supply and alter can change the code.
eband band 0 vdd 0 0
etrim0 trim0 0 vdd 0 0
etrim1 trim1 0 vdd 0 1
etrim2 trim2 0 vdd 0 1
etrim3 trim3 0 vdd 0 0

xdut inp inn outp outn band trim0 trim1 trim2 trim3 iref vdd 0 secleap_filter

* load
vlp outp lp 0
vln outn ln 0
xrlp lp lm 0 rppd w=2u l=17.5u
xrln ln lm 0 rppd w=2u l=17.5u
clp outp 0 0.2p
cln outn 0 0.2p

.control
save inp inn outp outn xdut.xcore.n2p xdut.xcore.n2n xdut.xcore.n3p xdut.xcore.n3n xdut.xcore.n4p xdut.xcore.n4n xdut.vcm vsup#branch

* reference current, set up as the power testbench (wide band, code 6)
* The value is kept in a variable because the next transient makes a plot of its own.
tran 10n 12u
let isup = -vsup#branch
meas tran isup_power avg isup from=10u to=12u
set reference = "$&isup_power"

* narrow band, code 15: the heaviest nodes settle last
alter eband gain = 1
alter etrim0 gain = 1
alter etrim3 gain = 1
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

* end state
let vcm_end = v(xdut.vcm)[last]
let offset1 = 1e3 * (cm1[last] - vcm_end)
let offset2 = 1e3 * (cm2[last] - vcm_end)
let offset3 = 1e3 * (cm3[last] - vcm_end)
let offset4 = 1e3 * (cm4[last] - vcm_end)
let offset5 = 1e3 * (cm5[last] - vcm_end)
let end_cm_offset_mv = max(max(max(abs(offset1), abs(offset2)), max(abs(offset3), abs(offset4))), abs(offset5))
let isup = -vsup#branch
meas tran isup_end avg isup from=28u to=30u
let isup_ref = $reference
let end_supply_ua = 1e6 * isup_end
let power_supply_ua = 1e6 * isup_ref
let supply_error_pct = 100 * (isup_end - isup_ref) / isup_ref
echo "end_cm_offset_mv = $&end_cm_offset_mv"
echo "end_supply_ua = $&end_supply_ua"
echo "power_supply_ua = $&power_supply_ua"
echo "supply_error_pct = $&supply_error_pct"

* settle_us only from a right end state
let wrong = 0
if end_cm_offset_mv > 60
  echo "wrong end state: common mode ends $&offset1 $&offset2 $&offset3 $&offset4 $&offset5 mV from vcm at nodes 1 to 4 and the output, more than 60 mV"
  let wrong = 1
end
if abs(supply_error_pct) > 20
  echo "wrong end state: supply current ends at $&end_supply_ua uA against $&power_supply_ua uA with the power testbench's code, more than 20 percent apart"
  let wrong = 1
end
if wrong = 0
  echo "settle_us = $&settle_us"
end
.endc
.end
