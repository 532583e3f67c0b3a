* subthreshold slope of W = L = 10 um at |Vds| = 0.6 V, two windows of 0.1 V in |Vgs|
.include corner.spice
.include terminals.spice
.option abstol=1e-15 gmin=1e-15

* NMOS, DRAIN AT 0.6 V, SOURCE AND BULK AT 0 V
xn_vgs_m0p2 nmos_terminals vd=0.6 vg=-0.2
xn_vgs_m0p1 nmos_terminals vd=0.6 vg=-0.1
xn_vgs_0p05 nmos_terminals vd=0.6 vg=0.05
xn_vgs_0p15 nmos_terminals vd=0.6 vg=0.15

* PMOS, DRAIN AT 0 V, SOURCE AND WELL AT 0.6 V
xp_vgs_m0p2 pmos_terminals vg={0.6+0.2} vs=0.6 vb=0.6
xp_vgs_m0p1 pmos_terminals vg={0.6+0.1} vs=0.6 vb=0.6
xp_vgs_0p05 pmos_terminals vg={0.6-0.05} vs=0.6 vb=0.6
xp_vgs_0p15 pmos_terminals vg={0.6-0.15} vs=0.6 vb=0.6

.control
set num_threads=1
set numdgt=9
op

* SOURCE CURRENT AND THE MODEL'S CHANNEL CURRENT
foreach vgs m0p2 m0p1 0p05 0p15
  print i(v.xn_vgs_{$vgs}.vsource) @n.xn_vgs_{$vgs}.xdevice.nsg13_lv_nmos[ids]
  print i(v.xp_vgs_{$vgs}.vsource) @n.xp_vgs_{$vgs}.xdevice.nsg13_lv_pmos[ids]
end
.endc
.end
