* primitive pairs, input offset with the drains held at one voltage
.param tail=2u common=0.7 drains=0.9

VDD vdd 0 {vdd}
VCM common 0 {common}
VD drains 0 {drains}
VID difference 0 0

* pair_s
XS inp_s inn_s outp_s outn_s tail_s 0 pair_s
EPS inp_s common difference 0 0.5
ENS inn_s common difference 0 -0.5
IS tail_s 0 {tail}
VPS drains outp_s 0
VNS drains outn_s 0

* pair_m
XM inp_m inn_m outp_m outn_m tail_m 0 pair_m
EPM inp_m common difference 0 0.5
ENM inn_m common difference 0 -0.5
IM tail_m 0 {tail}
VPM drains outp_m 0
VNM drains outn_m 0

* pair_l
XL inp_l inn_l outp_l outn_l tail_l 0 pair_l
EPL inp_l common difference 0 0.5
ENL inn_l common difference 0 -0.5
IL tail_l 0 {tail}
VPL drains outp_l 0
VNL drains outn_l 0

.control
* the offset is the input difference that balances the drain currents, from two operating
* points 1 mV apart, which is linear enough for offsets of a few millivolts
dc vid 0 1m 1m
let balance_s = i(vps) - i(vns)
let balance_m = i(vpm) - i(vnm)
let balance_l = i(vpl) - i(vnl)
let vos_s = -1 * balance_s[0] / (balance_s[1] - balance_s[0])
let vos_m = -1 * balance_m[0] / (balance_m[1] - balance_m[0])
let vos_l = -1 * balance_l[0] / (balance_l[1] - balance_l[0])
echo "pair_s_vos_mv = $&vos_s"
echo "pair_m_vos_mv = $&vos_m"
echo "pair_l_vos_mv = $&vos_l"
.endc
.end
