* power: supply power of the whole filter, reference included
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

xdut inp inn outp outn 0 0 vdd vdd 0 iref vdd 0 secleap_filter

* load
vlp outp lp 0
vln outn ln 0
xrlp lp lm 0 rppd w=2u l=17.5u
xrln ln lm 0 rppd w=2u l=17.5u
clp outp 0 0.2p
cln outn 0 0.2p

.control
save vdd vsup#branch
tran 10n 12u
let psup = -v(vdd) * vsup#branch
meas tran pavg avg psup from=10u to=12u
let p_mw = pavg * 1e3
echo "p_mw = $&p_mw"
.endc
.end
