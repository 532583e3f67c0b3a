* channel current at Vgs = 0 and |Vds| = 0.6 V, one device for each width and length
.include corner.spice
.include terminals.spice
.option abstol=1e-15 gmin=1e-15

* NMOS, DRAIN AT 0.6 V, GATE, SOURCE AND BULK AT 0 V
xn_w0p15_l1 nmos_terminals w=0.15u l=1u vd=0.6
xn_w0p15_l3 nmos_terminals w=0.15u l=3u vd=0.6
xn_w0p15_l10 nmos_terminals w=0.15u l=10u vd=0.6
xn_w0p15_l30 nmos_terminals w=0.15u l=30u vd=0.6
xn_w0p15_l100 nmos_terminals w=0.15u l=100u vd=0.6
xn_w0p15_l200 nmos_terminals w=0.15u l=200u vd=0.6
xn_w0p15_l400 nmos_terminals w=0.15u l=400u vd=0.6
xn_w0p15_l800 nmos_terminals w=0.15u l=800u vd=0.6
xn_w0p3_l1 nmos_terminals w=0.3u l=1u vd=0.6
xn_w0p3_l3 nmos_terminals w=0.3u l=3u vd=0.6
xn_w0p3_l10 nmos_terminals w=0.3u l=10u vd=0.6
xn_w0p3_l30 nmos_terminals w=0.3u l=30u vd=0.6
xn_w0p3_l100 nmos_terminals w=0.3u l=100u vd=0.6
xn_w0p3_l200 nmos_terminals w=0.3u l=200u vd=0.6
xn_w0p3_l400 nmos_terminals w=0.3u l=400u vd=0.6
xn_w0p3_l800 nmos_terminals w=0.3u l=800u vd=0.6
xn_w1_l1 nmos_terminals w=1u l=1u vd=0.6
xn_w1_l3 nmos_terminals w=1u l=3u vd=0.6
xn_w1_l10 nmos_terminals w=1u l=10u vd=0.6
xn_w1_l30 nmos_terminals w=1u l=30u vd=0.6
xn_w1_l100 nmos_terminals w=1u l=100u vd=0.6
xn_w1_l200 nmos_terminals w=1u l=200u vd=0.6
xn_w1_l400 nmos_terminals w=1u l=400u vd=0.6
xn_w1_l800 nmos_terminals w=1u l=800u vd=0.6
xn_w10_l1 nmos_terminals w=10u l=1u vd=0.6
xn_w10_l3 nmos_terminals w=10u l=3u vd=0.6
xn_w10_l10 nmos_terminals w=10u l=10u vd=0.6
xn_w10_l30 nmos_terminals w=10u l=30u vd=0.6
xn_w10_l100 nmos_terminals w=10u l=100u vd=0.6
xn_w10_l200 nmos_terminals w=10u l=200u vd=0.6
xn_w10_l400 nmos_terminals w=10u l=400u vd=0.6
xn_w10_l800 nmos_terminals w=10u l=800u vd=0.6

* PMOS, DRAIN AT 0 V, GATE, SOURCE AND WELL AT 0.6 V
xp_w0p15_l1 pmos_terminals w=0.15u l=1u vg=0.6 vs=0.6 vb=0.6
xp_w0p15_l3 pmos_terminals w=0.15u l=3u vg=0.6 vs=0.6 vb=0.6
xp_w0p15_l10 pmos_terminals w=0.15u l=10u vg=0.6 vs=0.6 vb=0.6
xp_w0p15_l30 pmos_terminals w=0.15u l=30u vg=0.6 vs=0.6 vb=0.6
xp_w0p15_l100 pmos_terminals w=0.15u l=100u vg=0.6 vs=0.6 vb=0.6
xp_w0p15_l200 pmos_terminals w=0.15u l=200u vg=0.6 vs=0.6 vb=0.6
xp_w0p15_l400 pmos_terminals w=0.15u l=400u vg=0.6 vs=0.6 vb=0.6
xp_w0p15_l800 pmos_terminals w=0.15u l=800u vg=0.6 vs=0.6 vb=0.6
xp_w0p3_l1 pmos_terminals w=0.3u l=1u vg=0.6 vs=0.6 vb=0.6
xp_w0p3_l3 pmos_terminals w=0.3u l=3u vg=0.6 vs=0.6 vb=0.6
xp_w0p3_l10 pmos_terminals w=0.3u l=10u vg=0.6 vs=0.6 vb=0.6
xp_w0p3_l30 pmos_terminals w=0.3u l=30u vg=0.6 vs=0.6 vb=0.6
xp_w0p3_l100 pmos_terminals w=0.3u l=100u vg=0.6 vs=0.6 vb=0.6
xp_w0p3_l200 pmos_terminals w=0.3u l=200u vg=0.6 vs=0.6 vb=0.6
xp_w0p3_l400 pmos_terminals w=0.3u l=400u vg=0.6 vs=0.6 vb=0.6
xp_w0p3_l800 pmos_terminals w=0.3u l=800u vg=0.6 vs=0.6 vb=0.6
xp_w1_l1 pmos_terminals w=1u l=1u vg=0.6 vs=0.6 vb=0.6
xp_w1_l3 pmos_terminals w=1u l=3u vg=0.6 vs=0.6 vb=0.6
xp_w1_l10 pmos_terminals w=1u l=10u vg=0.6 vs=0.6 vb=0.6
xp_w1_l30 pmos_terminals w=1u l=30u vg=0.6 vs=0.6 vb=0.6
xp_w1_l100 pmos_terminals w=1u l=100u vg=0.6 vs=0.6 vb=0.6
xp_w1_l200 pmos_terminals w=1u l=200u vg=0.6 vs=0.6 vb=0.6
xp_w1_l400 pmos_terminals w=1u l=400u vg=0.6 vs=0.6 vb=0.6
xp_w1_l800 pmos_terminals w=1u l=800u vg=0.6 vs=0.6 vb=0.6
xp_w10_l1 pmos_terminals w=10u l=1u vg=0.6 vs=0.6 vb=0.6
xp_w10_l3 pmos_terminals w=10u l=3u vg=0.6 vs=0.6 vb=0.6
xp_w10_l10 pmos_terminals w=10u l=10u vg=0.6 vs=0.6 vb=0.6
xp_w10_l30 pmos_terminals w=10u l=30u vg=0.6 vs=0.6 vb=0.6
xp_w10_l100 pmos_terminals w=10u l=100u vg=0.6 vs=0.6 vb=0.6
xp_w10_l200 pmos_terminals w=10u l=200u vg=0.6 vs=0.6 vb=0.6
xp_w10_l400 pmos_terminals w=10u l=400u vg=0.6 vs=0.6 vb=0.6
xp_w10_l800 pmos_terminals w=10u l=800u vg=0.6 vs=0.6 vb=0.6

.control
set num_threads=1
set numdgt=9
op

* SOURCE OF EVERY DEVICE
foreach type n p
  foreach w 0p15 0p3 1 10
    foreach l 1 3 10 30 100 200 400 800
      print i(v.x{$type}_w{$w}_l{$l}.vsource)
    end
  end
end

* DRAIN AND GATE OF W = L = 10 UM
print i(v.xn_w10_l10.vdrain) i(v.xn_w10_l10.vgate)
print i(v.xp_w10_l10.vdrain) i(v.xp_w10_l10.vgate)
.endc
.end
