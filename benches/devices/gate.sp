* gate current of W = L = 10 um
.include corner.spice
.include terminals.spice
.option abstol=1e-15 gmin=1e-15

* NMOS DIODES, SOURCE AND BULK AT 0 V
xn_diode_0p05 nmos_terminals vd=0.05 vg=0.05
xn_diode_0p1 nmos_terminals vd=0.1 vg=0.1
xn_diode_0p15 nmos_terminals vd=0.15 vg=0.15
xn_diode_0p2 nmos_terminals vd=0.2 vg=0.2
xn_diode_0p25 nmos_terminals vd=0.25 vg=0.25
xn_diode_0p3 nmos_terminals vd=0.3 vg=0.3

* NMOS AT VGS = 0 WITH THE SOURCE LIFTED
xn_vgs0_vds0p5 nmos_terminals vd=0.9 vg=0.4 vs=0.4

* PMOS DIODES, SOURCE AND WELL AT 0.6 V
xp_diode_0p05 pmos_terminals vd={0.6-0.05} vg={0.6-0.05} vs=0.6 vb=0.6
xp_diode_0p1 pmos_terminals vd={0.6-0.1} vg={0.6-0.1} vs=0.6 vb=0.6
xp_diode_0p15 pmos_terminals vd={0.6-0.15} vg={0.6-0.15} vs=0.6 vb=0.6
xp_diode_0p2 pmos_terminals vd={0.6-0.2} vg={0.6-0.2} vs=0.6 vb=0.6
xp_diode_0p25 pmos_terminals vd={0.6-0.25} vg={0.6-0.25} vs=0.6 vb=0.6
xp_diode_0p3 pmos_terminals vd={0.6-0.3} vg={0.6-0.3} vs=0.6 vb=0.6

* PMOS AT VSG = 0 WITH THE DRAIN 0.5 V BELOW
xp_vgs0_vds0p5 pmos_terminals vd=0.4 vg=0.9 vs=0.9 vb=0.9

* PMOS, GATE 50 MV BELOW ITS SOURCE, WELL AT VDD OR AT THE SOURCE
xp_g0p6_s0p65_d0p2_well_vdd pmos_terminals vd=0.2 vg=0.6 vs=0.65 vb={vdd}
xp_g0p6_s0p65_d0p45_well_vdd pmos_terminals vd=0.45 vg=0.6 vs=0.65 vb={vdd}
xp_g0p6_s0p65_d0p6_well_vdd pmos_terminals vd=0.6 vg=0.6 vs=0.65 vb={vdd}
xp_g0p6_s0p65_d0p2_well_source pmos_terminals vd=0.2 vg=0.6 vs=0.65 vb=0.65
xp_g0p6_s0p65_d0p45_well_source pmos_terminals vd=0.45 vg=0.6 vs=0.65 vb=0.65
xp_g0p6_s0p65_d0p6_well_source pmos_terminals vd=0.6 vg=0.6 vs=0.65 vb=0.65

.control
set num_threads=1
set numdgt=9
op
foreach bias diode_0p05 diode_0p1 diode_0p15 diode_0p2 diode_0p25 diode_0p3 vgs0_vds0p5
  print i(v.xn_{$bias}.vgate)
end
foreach bias diode_0p05 diode_0p1 diode_0p15 diode_0p2 diode_0p25 diode_0p3 vgs0_vds0p5
  print i(v.xp_{$bias}.vgate)
end
foreach well vdd source
  foreach drain 0p2 0p45 0p6
    print i(v.xp_g0p6_s0p65_d{$drain}_well_{$well}.vgate)
  end
end
.endc
.end
