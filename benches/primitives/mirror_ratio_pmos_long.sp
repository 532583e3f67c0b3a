* pmos and long primitive mirrors, copy ratio with the copy's drain held at the diode's voltage
.param unit=1u long=2n

VDD vdd 0 {vdd}

* pmos 1:2, 4 + 8 fingers
XP in_p out_p vdd mirror_pmos_m
IP in_p 0 {4*unit}
EP hold_p 0 in_p 0 1
VP out_p hold_p 0

* long 1:1, four segments a side
* The gates' tunnelling current leaves the copy short at every current. 2 nA is where its share
* is smallest at ff_hot.
XL in_l out_l 0 mirror_long
IL vdd in_l {long}
EL hold_l 0 in_l 0 1
VL hold_l out_l 0

.control
set num_threads=1
op
let error_p = (i(vp) / @ip[dc] / 2 - 1) * 100
let error_l = (i(vl) / @il[dc] / 1 - 1) * 100
echo "mirror_pmos_m_error_pct = $&error_p"
echo "mirror_long_error_pct = $&error_l"
.endc
.end
