* power: supply power of the filter and the tuner's analog cells at rest, reference included
.include cells/integrator.spice
.include cells/secleap.spice
.include cells/tuner_master.spice
.include cells/tuner_ladder.spice
.include cells/tuner_comparator.spice

* supply and reference
vsup vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* idle source
rsp inp 0 200k
rsn inn 0 200k
csp inp 0 0.2p
csn inn 0 0.2p

* the core wired as the top cell wires it, so the tuner's cells sit on its lines
xdut inp inn outp outn 0 0 vdd vdd 0 iref 0 vdd 0 vcm vcm vcm vcm vcm vcm vbp vbpc vbn vbnc secleap_core

* tuner between runs, its controls at the levels the controller holds after done
* The master unit stays biased from the filter's lines, and the ladder and the comparator rest
* by their own series switches. The controller's clocked power is not in this deck.
xladder vr_p vr_n vr_c th_p th_n vdd vcm vbp vbn vdd 0 tuner_ladder
xmaster vr_p vr_n vr_c mp mn 0 vdd vdd 0 vdd 0 0 vcm vbp vbpc vbn vbnc vdd 0 tuner_master
xcomparator mp mn th_p th_n vdd 0 vdd comp vbp vbn vdd 0 tuner_comparator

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
