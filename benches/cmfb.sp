* cmfb: common-mode loop gain of every node, injected in series with its vcm pin
.include cells/integrator.spice
.include cells/secleap.spice

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg

* idle source
rsp inp 0 200k
rsn inn 0 200k
csp inp 0 0.2p
csn inn 0 0.2p

* band and trim, each following vdd through a gain of 0 or 1
eband band 0 vdd 0 0
etrim trim 0 vdd 0 0

xdut inp inn outp outn band trim trim trim trim iref 0 vdd 0 vcmb vcm1 vcm2 vcm3 vcm4 vcmo vbp vbpc vbn vbnc secleap_core

* series injection
vx1 vcm1 vcmb 0 ac 0
vx2 vcm2 vcmb 0 ac 0
vx3 vcm3 vcmb 0 ac 0
vx4 vcm4 vcmb 0 ac 0
vxo vcmo vcmb 0 ac 0

* load
vlp outp lp 0
vln outn ln 0
xrlp lp lm 0 rppd w=2u l=17.5u
xrln ln lm 0 rppd w=2u l=17.5u
clp outp 0 0.2p
cln outn 0 0.2p

* Source stepping ramps the supply and reference as at power-up. Gmin stepping
* fails on the joined cmfb loops and ends in ngspice's transient fallback.
.option gminsteps=0

.control
let worst = 360
* wide code 0 (lightest nodes), then narrow code 15 (heaviest)
foreach setting 0 1
  if $setting = 0
    set mode = wide
  else
    set mode = narrow
  end
  alter eband gain = $setting
  alter etrim gain = $setting
  foreach loop 1 2 3 4 5
    alter vx1 acmag = 0
    alter vx2 acmag = 0
    alter vx3 acmag = 0
    alter vx4 acmag = 0
    alter vxo acmag = 0
    if $loop = 1
      alter vx1 acmag = 1
    end
    if $loop = 2
      alter vx2 acmag = 1
    end
    if $loop = 3
      alter vx3 acmag = 1
    end
    if $loop = 4
      alter vx4 acmag = 1
    end
    if $loop = 5
      alter vxo acmag = 1
    end
    * the first operating point at ss_cold falls back to ngspice's transient op, so every one is checked
    op
    let cmerr = abs((v(inp) + v(inn)) / 2 - v(vcmb))
    let cmerr = max(cmerr, abs((v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcmb)))
    let cmerr = max(cmerr, abs((v(xdut.n3p) + v(xdut.n3n)) / 2 - v(vcmb)))
    let cmerr = max(cmerr, abs((v(xdut.n4p) + v(xdut.n4n)) / 2 - v(vcmb)))
    let cmerr = max(cmerr, abs((v(outp) + v(outn)) / 2 - v(vcmb)))
    if cmerr > 0.06
      echo "Error: a common mode lies $&cmerr V from vcm"
    end
    let biaslow = min(min(v(vbn), v(vbnc)), min(v(vbp), v(vbpc)))
    let biashigh = max(max(v(vbn), v(vbnc)), max(v(vbp), v(vbpc)))
    if biaslow < 0.1 or biashigh > v(vdd)
      echo "Error: a bias line lies outside 0.1 V to vdd"
    end
    ac dec 40 10k 2g
    if $loop = 1
      let h = (v(inp) + v(inn)) / 2 / v(vcm1)
    end
    if $loop = 2
      let h = (v(xdut.n2p) + v(xdut.n2n)) / 2 / v(vcm2)
    end
    if $loop = 3
      let h = (v(xdut.n3p) + v(xdut.n3n)) / 2 / v(vcm3)
    end
    if $loop = 4
      let h = (v(xdut.n4p) + v(xdut.n4n)) / 2 / v(vcm4)
    end
    if $loop = 5
      let h = (v(outp) + v(outn)) / 2 / v(vcmo)
    end
    let loopgain = h / (1 - h)
    let loopmag = mag(loopgain)
    let loopphase = 180 / pi * cph(loopgain)
    meas ac funity when loopmag=1 fall=last
    meas ac phase find loopphase at=funity
    * the loop's sign at dc is lost in h/(1-h), so fold the phase into one turn
    let margin = 180 + phase - 360 * floor((phase + 180) / 360)
    echo "pm_$mode$loop = $&margin"
    if margin < worst
      let worst = margin
    end
  end
end
let pm_deg = worst
echo "pm_deg = $&pm_deg"
.endc
.end
