* junction current of drain and source, all three on one node at 0.4 V
.include corner.spice
.include terminals.spice
.option abstol=1e-15 gmin=1e-15

* P+ IN A WELL AT VDD, N+ IN THE SUBSTRATE AT 0 V
xp_junction pmos_terminals w=10u l=1u vd=0.4 vg=0.4 vs=0.4 vb={vdd}
xn_junction nmos_terminals w=10u l=1u vd=0.4 vg=0.4 vs=0.4

.control
set num_threads=1
set numdgt=9
op
foreach type n p
  foreach terminal vdrain vgate vsource vbulk
    print i(v.x{$type}_junction.{$terminal})
  end
end
.endc
.end
