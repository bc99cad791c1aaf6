capbank capacitance, trim span and band ratio

vsup hi 0 {vdd}

* node 3 bank at every code, wide then narrow
xbw0 pw0 nw0 0 0 0 0 0 hi 0 capbank c0=8.1p cpar=0.3p
xbw1 pw1 nw1 0 hi 0 0 0 hi 0 capbank c0=8.1p cpar=0.3p
xbw2 pw2 nw2 0 0 hi 0 0 hi 0 capbank c0=8.1p cpar=0.3p
xbw3 pw3 nw3 0 hi hi 0 0 hi 0 capbank c0=8.1p cpar=0.3p
xbw4 pw4 nw4 0 0 0 hi 0 hi 0 capbank c0=8.1p cpar=0.3p
xbw5 pw5 nw5 0 hi 0 hi 0 hi 0 capbank c0=8.1p cpar=0.3p
xbw6 pw6 nw6 0 0 hi hi 0 hi 0 capbank c0=8.1p cpar=0.3p
xbw7 pw7 nw7 0 hi hi hi 0 hi 0 capbank c0=8.1p cpar=0.3p
xbw8 pw8 nw8 0 0 0 0 hi hi 0 capbank c0=8.1p cpar=0.3p
xbw9 pw9 nw9 0 hi 0 0 hi hi 0 capbank c0=8.1p cpar=0.3p
xbw10 pw10 nw10 0 0 hi 0 hi hi 0 capbank c0=8.1p cpar=0.3p
xbw11 pw11 nw11 0 hi hi 0 hi hi 0 capbank c0=8.1p cpar=0.3p
xbw12 pw12 nw12 0 0 0 hi hi hi 0 capbank c0=8.1p cpar=0.3p
xbw13 pw13 nw13 0 hi 0 hi hi hi 0 capbank c0=8.1p cpar=0.3p
xbw14 pw14 nw14 0 0 hi hi hi hi 0 capbank c0=8.1p cpar=0.3p
xbw15 pw15 nw15 0 hi hi hi hi hi 0 capbank c0=8.1p cpar=0.3p

xbn0 pn0 nn0 hi 0 0 0 0 hi 0 capbank c0=8.1p cpar=0.3p
xbn1 pn1 nn1 hi hi 0 0 0 hi 0 capbank c0=8.1p cpar=0.3p
xbn2 pn2 nn2 hi 0 hi 0 0 hi 0 capbank c0=8.1p cpar=0.3p
xbn3 pn3 nn3 hi hi hi 0 0 hi 0 capbank c0=8.1p cpar=0.3p
xbn4 pn4 nn4 hi 0 0 hi 0 hi 0 capbank c0=8.1p cpar=0.3p
xbn5 pn5 nn5 hi hi 0 hi 0 hi 0 capbank c0=8.1p cpar=0.3p
xbn6 pn6 nn6 hi 0 hi hi 0 hi 0 capbank c0=8.1p cpar=0.3p
xbn7 pn7 nn7 hi hi hi hi 0 hi 0 capbank c0=8.1p cpar=0.3p
xbn8 pn8 nn8 hi 0 0 0 hi hi 0 capbank c0=8.1p cpar=0.3p
xbn9 pn9 nn9 hi hi 0 0 hi hi 0 capbank c0=8.1p cpar=0.3p
xbn10 pn10 nn10 hi 0 hi 0 hi hi 0 capbank c0=8.1p cpar=0.3p
xbn11 pn11 nn11 hi hi hi 0 hi hi 0 capbank c0=8.1p cpar=0.3p
xbn12 pn12 nn12 hi 0 0 hi hi hi 0 capbank c0=8.1p cpar=0.3p
xbn13 pn13 nn13 hi hi 0 hi hi hi 0 capbank c0=8.1p cpar=0.3p
xbn14 pn14 nn14 hi 0 hi hi hi hi 0 capbank c0=8.1p cpar=0.3p
xbn15 pn15 nn15 hi hi hi hi hi hi 0 capbank c0=8.1p cpar=0.3p

* node 1 bank, wide, code 0
xb1 p1 n1 0 0 0 0 0 hi 0 capbank c0=1.96p cpar=0.6p

* differential drive
vpw0 pw0 0 dc {vdd/2} ac 0.5
vnw0 nw0 0 dc {vdd/2} ac 0.5 180
vpw1 pw1 0 dc {vdd/2} ac 0.5
vnw1 nw1 0 dc {vdd/2} ac 0.5 180
vpw2 pw2 0 dc {vdd/2} ac 0.5
vnw2 nw2 0 dc {vdd/2} ac 0.5 180
vpw3 pw3 0 dc {vdd/2} ac 0.5
vnw3 nw3 0 dc {vdd/2} ac 0.5 180
vpw4 pw4 0 dc {vdd/2} ac 0.5
vnw4 nw4 0 dc {vdd/2} ac 0.5 180
vpw5 pw5 0 dc {vdd/2} ac 0.5
vnw5 nw5 0 dc {vdd/2} ac 0.5 180
vpw6 pw6 0 dc {vdd/2} ac 0.5
vnw6 nw6 0 dc {vdd/2} ac 0.5 180
vpw7 pw7 0 dc {vdd/2} ac 0.5
vnw7 nw7 0 dc {vdd/2} ac 0.5 180
vpw8 pw8 0 dc {vdd/2} ac 0.5
vnw8 nw8 0 dc {vdd/2} ac 0.5 180
vpw9 pw9 0 dc {vdd/2} ac 0.5
vnw9 nw9 0 dc {vdd/2} ac 0.5 180
vpw10 pw10 0 dc {vdd/2} ac 0.5
vnw10 nw10 0 dc {vdd/2} ac 0.5 180
vpw11 pw11 0 dc {vdd/2} ac 0.5
vnw11 nw11 0 dc {vdd/2} ac 0.5 180
vpw12 pw12 0 dc {vdd/2} ac 0.5
vnw12 nw12 0 dc {vdd/2} ac 0.5 180
vpw13 pw13 0 dc {vdd/2} ac 0.5
vnw13 nw13 0 dc {vdd/2} ac 0.5 180
vpw14 pw14 0 dc {vdd/2} ac 0.5
vnw14 nw14 0 dc {vdd/2} ac 0.5 180
vpw15 pw15 0 dc {vdd/2} ac 0.5
vnw15 nw15 0 dc {vdd/2} ac 0.5 180
vpn0 pn0 0 dc {vdd/2} ac 0.5
vnn0 nn0 0 dc {vdd/2} ac 0.5 180
vpn1 pn1 0 dc {vdd/2} ac 0.5
vnn1 nn1 0 dc {vdd/2} ac 0.5 180
vpn2 pn2 0 dc {vdd/2} ac 0.5
vnn2 nn2 0 dc {vdd/2} ac 0.5 180
vpn3 pn3 0 dc {vdd/2} ac 0.5
vnn3 nn3 0 dc {vdd/2} ac 0.5 180
vpn4 pn4 0 dc {vdd/2} ac 0.5
vnn4 nn4 0 dc {vdd/2} ac 0.5 180
vpn5 pn5 0 dc {vdd/2} ac 0.5
vnn5 nn5 0 dc {vdd/2} ac 0.5 180
vpn6 pn6 0 dc {vdd/2} ac 0.5
vnn6 nn6 0 dc {vdd/2} ac 0.5 180
vpn7 pn7 0 dc {vdd/2} ac 0.5
vnn7 nn7 0 dc {vdd/2} ac 0.5 180
vpn8 pn8 0 dc {vdd/2} ac 0.5
vnn8 nn8 0 dc {vdd/2} ac 0.5 180
vpn9 pn9 0 dc {vdd/2} ac 0.5
vnn9 nn9 0 dc {vdd/2} ac 0.5 180
vpn10 pn10 0 dc {vdd/2} ac 0.5
vnn10 nn10 0 dc {vdd/2} ac 0.5 180
vpn11 pn11 0 dc {vdd/2} ac 0.5
vnn11 nn11 0 dc {vdd/2} ac 0.5 180
vpn12 pn12 0 dc {vdd/2} ac 0.5
vnn12 nn12 0 dc {vdd/2} ac 0.5 180
vpn13 pn13 0 dc {vdd/2} ac 0.5
vnn13 nn13 0 dc {vdd/2} ac 0.5 180
vpn14 pn14 0 dc {vdd/2} ac 0.5
vnn14 nn14 0 dc {vdd/2} ac 0.5 180
vpn15 pn15 0 dc {vdd/2} ac 0.5
vnn15 nn15 0 dc {vdd/2} ac 0.5 180
vp1 p1 0 dc {vdd/2} ac 0.5
vn1 n1 0 dc {vdd/2} ac 0.5 180

.control
* 1 MHz for capacitance, 2 MHz for the phase lead
ac lin 3 1meg 2meg
let omega = 2*pi*real(frequency)

* capacitance per side
let cwide = vector(16)
let cnarrow = vector(16)
let k = 0
while k < 16
  let ywide = (i(vnw$&k) - i(vpw$&k)) / (v(pw$&k) - v(nw$&k))
  let ynarrow = (i(vnn$&k) - i(vpn$&k)) / (v(pn$&k) - v(nn$&k))
  let cwide[k] = imag(ywide[0]) / omega[0]
  let cnarrow[k] = imag(ynarrow[0]) / omega[0]
  let k = k + 1
end

* largest step
* The cutoff follows the whole node, so each step is taken against the bank plus cpar.
let cpar = 0.3p
let step = 0
let k = 0
while k < 15
  let wide = (cwide[k+1] - cwide[k]) / (cwide[k] + cpar)
  let narrow = (cnarrow[k+1] - cnarrow[k]) / (cnarrow[k] + cpar)
  if wide > step
    let step = wide
  end
  if narrow > step
    let step = narrow
  end
  let k = k + 1
end

* lead at 2 MHz, narrow, code 15
let ylead = (i(vnn15) - i(vpn15)) / (v(pn15) - v(nn15))
let lead = 90 - 180/pi*ph(ylead[2])

* node 1
let ynode1 = (i(vn1) - i(vp1)) / (v(p1) - v(n1))
let cnode1 = imag(ynode1[0]) / omega[0]

let c_wide_0 = cwide[0]/1p
let c_wide_15 = cwide[15]/1p
let c_narrow_0 = cnarrow[0]/1p
let c_narrow_15 = cnarrow[15]/1p
let ratio = cnarrow[0]/cwide[0]
let span = cwide[15]/cwide[0]
let step_pct = 100*step
let c1_wide_0 = cnode1/1p
echo "c_wide_code0_pf = $&c_wide_0"
echo "c_wide_code15_pf = $&c_wide_15"
echo "c_narrow_code0_pf = $&c_narrow_0"
echo "c_narrow_code15_pf = $&c_narrow_15"
echo "ratio_narrow_wide = $&ratio"
echo "trim_span = $&span"
echo "step_max_pct = $&step_pct"
echo "lead_deg_narrow = $&lead"
echo "c1_wide_code0_pf = $&c1_wide_0"
.endc

.end
