* tie_switch: the power-down ties off, as in operation, seen from the node they tie
vsup vdd 0 {vdd}
vgate off 0 0

* nmos tie of a node pair, at the node's common mode
vnode node 0 dc 0.37 ac 1
xtie node off 0 0 sg13_lv_nmos w=0.5u l=0.13u

* pmos tie of vcm, gate at vdd
vcm cm 0 dc 0.37 ac 1
xtiev cm vdd vdd vdd sg13_lv_pmos w=0.5u l=0.5u

.control
op
let leak_nmos = -i(vnode)
let leak_pmos = i(vcm)
dc vnode 0.32 0.42 0.1
let g_nmos = (i(vnode)[0] - i(vnode)[1]) / 0.1
dc vcm 0.32 0.42 0.1
let g_pmos = (i(vcm)[1] - i(vcm)[0]) / 0.1
ac lin 1 1meg 1meg
let c_nmos = -imag(i(vnode)) / (2 * pi * 1e6)
let c_pmos = -imag(i(vcm)) / (2 * pi * 1e6)
let leak_nmos_na = 1e9 * op1.leak_nmos
let leak_pmos_na = 1e9 * op1.leak_pmos
let g_nmos_ns = 1e9 * dc1.g_nmos
let g_pmos_ns = 1e9 * dc2.g_pmos
let c_nmos_ff = 1e15 * c_nmos
let c_pmos_ff = 1e15 * c_pmos
echo "leak_nmos_na = $&leak_nmos_na"
echo "g_nmos_ns = $&g_nmos_ns"
echo "c_nmos_ff = $&c_nmos_ff"
echo "leak_pmos_na = $&leak_pmos_na"
echo "g_pmos_ns = $&g_pmos_ns"
echo "c_pmos_ff = $&c_pmos_ff"
.endc
.end
