* pmos primitive pairs, input offset with the drains held at one voltage
* The levels are depths below vdd, so they sit where the nmos deck's sit above ground.
.param tail=2u tail_long=2n common=0.7 drains=0.9

VDD vdd 0 {vdd}
VCM common 0 {vdd-common}
VD drains 0 {vdd-drains}
VID difference 0 0

* pair_pmos_m
XM inp_m inn_m outp_m outn_m tail_m vdd pair_pmos_m
EPM inp_m common difference 0 0.5
ENM inn_m common difference 0 -0.5
IM vdd tail_m {tail}
VPM outp_m drains 0
VNM outn_m drains 0

* pair_long_pmos
* The filter's pmos pair runs 1 nA a side at IBF = 2 nA, and this pair runs at the same current.
XL inp_l inn_l outp_l outn_l tail_l vdd pair_long_pmos
EPL inp_l common difference 0 0.5
ENL inn_l common difference 0 -0.5
IL vdd tail_l {tail_long}
VPL outp_l drains 0
VNL outn_l drains 0

.control
set num_threads=1
* the offset is the input difference that balances the drain currents, from two operating
* points 1 mV apart, as in the nmos deck
dc vid 0 1m 1m
let balance_m = i(vpm) - i(vnm)
let balance_l = i(vpl) - i(vnl)
let vos_m = -1 * balance_m[0] / (balance_m[1] - balance_m[0])
let vos_l = -1 * balance_l[0] / (balance_l[1] - balance_l[0])
echo "pair_pmos_m_vos_mv = $&vos_m"
echo "pair_long_pmos_vos_mv = $&vos_l"
.endc
.end
