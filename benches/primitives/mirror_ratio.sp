* primitive mirrors, copy ratio with the copy's drain held at the diode's voltage
.param unit=1u

VDD vdd 0 {vdd}

* 1:1, 2 + 2 fingers
XS in_s out_s 0 mirror_s
IS vdd in_s {2*unit}
ES hold_s 0 in_s 0 1
VS hold_s out_s 0

* 1:2, 4 + 8 fingers
XM in_m out_m 0 mirror_m
IM vdd in_m {4*unit}
EM hold_m 0 in_m 0 1
VM hold_m out_m 0

* 1:4, 4 + 16 fingers
XL in_l out_l 0 mirror_l
IL vdd in_l {4*unit}
EL hold_l 0 in_l 0 1
VL hold_l out_l 0

.control
op
let error_s = (i(vs) / (2 * 1e-6) / 1 - 1) * 100
let error_m = (i(vm) / (4 * 1e-6) / 2 - 1) * 100
let error_l = (i(vl) / (4 * 1e-6) / 4 - 1) * 100
echo "mirror_s_error_pct = $&error_s"
echo "mirror_m_error_pct = $&error_m"
echo "mirror_l_error_pct = $&error_l"
.endc
.end
