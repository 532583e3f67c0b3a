* one-finger nmos and pmos with each terminal on its own source
* Each source's current flows out of its device terminal, so facts.py negates it.

* The kit's model joins the gate to an internal gate node through rint over the gate area, a
* fraction of an ohm. With the gate at 0.6 V the rounding of that node moved the gate current by a
* few fA, more than abstol, and the pmos leak deck at ff and ss never converged. The gate therefore
* sits at 0 V and the other terminals at their voltages relative to it.
.subckt nmos_terminals w=10u l=10u vd=0 vg=0 vs=0 vb=0
vdrain d 0 {vd-vg}
vgate g 0 0
vsource s 0 {vs-vg}
vbulk b 0 {vb-vg}
xdevice d g s b sg13_lv_nmos w={w} l={l} ng=1
.ends

.subckt pmos_terminals w=10u l=10u vd=0 vg=0 vs=0 vb=0
vdrain d 0 {vd-vg}
vgate g 0 0
vsource s 0 {vs-vg}
vbulk b 0 {vb-vg}
xdevice d g s b sg13_lv_pmos w={w} l={l} ng=1
.ends
