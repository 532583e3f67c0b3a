* edge counter case: an output that never switches
* OUT stays low, so the window opens at count_after and holds no edge.
VOUT out 0 pwl(0 0 3.5m 0)
.control
set num_threads=1
tran 1u 3.5m
write pulses.raw v(out)
set count_period = 1e-3
set count_cycles = 1
set count_after = 0.5e-3
set count_low = 0.12
set count_middle = 0.6
set count_high = 1.08
echo "count plan: period $count_period cycles $count_cycles after $count_after levels $count_low $count_middle $count_high"
.include ../../../benches/slicer/pulses_count.inc
.endc
.end
