* power_down: supply current of the top cell with pd high, controller as standard cells
.include cells/integrator.spice
.include cells/secleap.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/tuner/tuner.spice

* supply and reference, ramped as at power-up
* An operating point of the whole cell with pd high did not converge at ss_cold, so the run starts
* from zero.
vsup vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* idle source
rsp inp 0 200k
rsn inn 0 200k
csp inp 0 0.2p
csn inn 0 0.2p

* pins, wide band and code 6 with the loop in auto, ramped with the supply
* The operating point alone left two of the controller's flip-flops with a latch halfway
* (48 uA at tt), so one clock period resolves every latch before the clock is held low.
* The floating nodes of the powered-down filter then take microseconds to settle, so the
* current is read 8 us later.
vpd pd 0 pwl(0 0 1u {vdd})
vclk clk 0 pulse(0 {vdd} 1.2u 1n 1n 10.5n 1)
vrst rst_n 0 pwl(0 0 1u {vdd})
vtune tune 0 0
vauto auto 0 pwl(0 0 1u {vdd})
vtrim0 trim0 0 0
vtrim1 trim1 0 pwl(0 0 1u {vdd})
vtrim2 trim2 0 pwl(0 0 1u {vdd})
vtrim3 trim3 0 0

xdut inp inn outp outn 0 trim0 trim1 trim2 trim3 iref pd clk rst_n tune auto done vdd 0 secleap
cdone done 0 10f

* load
vlp outp lp 0
vln outn ln 0
xrlp lp lm 0 rppd w=2u l=17.5u
xrln ln lm 0 rppd w=2u l=17.5u
clp outp 0 0.2p
cln outn 0 0.2p

.control
save vdd vsup#branch iref
tran 200n 10u
let isup = -vsup#branch
meas tran i_pd avg isup from=9u to=10u
meas tran v_iref_pd avg v(iref) from=9u to=10u
let i_pd_ua = 1e6 * i_pd
echo "i_pd_ua = $&i_pd_ua"
echo "v_iref_pd = $&v_iref_pd"
.endc
.end
