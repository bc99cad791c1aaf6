unit_noise: output noise current of one ota, by device group

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
xbias iref 0 vcm vbp vbpc vbn vbnc vdd 0 bias

* The bias lines are held at ac ground, so the bias cell's own noise never reaches the unit.
cvbp vbp 0 1
cvbpc vbpc 0 1
cvbn vbn 0 1
cvbnc vbnc 0 1
cvcm vcm 0 1

* unit, inputs at vcm, output level held by its own cmfb
xdut vcm vcm outp outn cmc vcm vbp vbpc vbn vbnc vdd 0 ota

* floating load, 2.5 kOhm per side at tt
xrlp outp lm 0 rppd w=2u l=19.1u
xrln outn lm 0 rppd w=2u l=19.1u

* Noise is referred to this probe, so inoise is the differential output current that gives the same
* v(outp,outn) as the noise sources, and onoise/inoise is the load seen from the output.
iprobe outn outp dc 0 ac 1

.control
* spot noise at 1 MHz
noise v(outp,outn) iprobe lin 1 1meg 1meg 1
let load = onoise_spectrum / inoise_spectrum
let unit = sqrt(onoise_spectrum^2 - onoise_n.xrlp.nr1^2 - onoise_n.xrln.nr1^2)
let sinks = sqrt(onoise_n.xdut.xmsn.nsg13_lv_nmos^2 + onoise_n.xdut.xmsp.nsg13_lv_nmos^2 + onoise_n.xdut.xmcn.nsg13_lv_nmos^2 + onoise_n.xdut.xmcp.nsg13_lv_nmos^2)
let tails = sqrt(onoise_n.xdut.xmtp.nsg13_lv_pmos^2 + onoise_n.xdut.xmtn.nsg13_lv_pmos^2)
let tops = sqrt(onoise_n.xdut.xmpn.nsg13_lv_pmos^2 + onoise_n.xdut.xmpp.nsg13_lv_pmos^2)
let pair = sqrt(onoise_n.xdut.xm1.nsg13_lv_pmos^2 + onoise_n.xdut.xm2.nsg13_lv_pmos^2 + onoise_n.xdut.xrd.nr1^2)
let cascodes = onoise_n.xdut.xmkn.nsg13_lv_nmos^2 + onoise_n.xdut.xmkp.nsg13_lv_nmos^2 + onoise_n.xdut.xmqn.nsg13_lv_pmos^2 + onoise_n.xdut.xmqp.nsg13_lv_pmos^2
let cmfb = onoise_n.xdut.xrcp.nr1^2 + onoise_n.xdut.xrcn.nr1^2 + onoise_n.xdut.xmet.nsg13_lv_pmos^2 + onoise_n.xdut.xmea.nsg13_lv_pmos^2 + onoise_n.xdut.xmeb.nsg13_lv_pmos^2 + onoise_n.xdut.xmda.nsg13_lv_nmos^2 + onoise_n.xdut.xmdb.nsg13_lv_nmos^2

let unit_noise_pa = 1e12 * unit / load
let unit_sinks_pa = 1e12 * sinks / load
let unit_tails_pa = 1e12 * tails / load
let unit_tops_pa = 1e12 * tops / load
let unit_pair_pa = 1e12 * pair / load
let unit_cascode_pa = 1e12 * sqrt(cascodes + cmfb) / load
echo "unit_noise_pa = $&unit_noise_pa"
echo "unit_sinks_pa = $&unit_sinks_pa"
echo "unit_tails_pa = $&unit_tails_pa"
echo "unit_tops_pa = $&unit_tops_pa"
echo "unit_pair_pa = $&unit_pair_pa"
echo "unit_cascode_pa = $&unit_cascode_pa"

* flicker corner
* A fresh run names the spot analysis noise1, and this sweep noise2 (spectra) and noise3 (totals).
noise v(outp,outn) iprobe dec 20 1k 10meg 1
setplot noise2
let density = sqrt(onoise_spectrum^2 - onoise_n.xrlp.nr1^2 - onoise_n.xrln.nr1^2)
let count = length(density)
let target = sqrt(2) * density[count - 1]
let corner = 0
let index = count - 1
while index > 0
  if density[index - 1] >= target
    let low = ln(real(frequency[index - 1]))
    let high = ln(real(frequency[index]))
    let fraction = (ln(density[index - 1]) - ln(target)) / (ln(density[index - 1]) - ln(density[index]))
    let corner = exp(low + fraction * (high - low))
    break
  end
  let index = index - 1
end

* no crossing inside the sweep prints no figure
if corner > 0
  let unit_flicker_corner_khz = corner / 1e3
  echo "unit_flicker_corner_khz = $&unit_flicker_corner_khz"
end
.endc

.end
