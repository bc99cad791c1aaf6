* function: 1 MHz tone through the whole filter, wide band, nominal code
.include cells/integrator.spice
.include cells/secleap.spice

* supply and reference
vsup vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* mixer source, 15 uA peak from 3 us
iin inn inp sin(0 15u 1meg 3u)
rsp inp 0 200k
rsn inn 0 200k
csp inp 0 0.2p
csn inn 0 0.2p

* wide band, code 6
xdut inp inn outp outn 0 0 vdd vdd 0 iref vdd 0 secleap_filter

* next-stage input, current read in each half
vlp outp lp 0
vln outn ln 0
xrlp lp lm 0 rppd w=2u l=17.5u
xrln ln lm 0 rppd w=2u l=17.5u
clp outp 0 0.2p
cln outn 0 0.2p

.control
tran 2n 8u 3.9u 2n
let iout = (i(vlp) - i(vln)) / 2
wrdata function.dat iout
.endc
.end
