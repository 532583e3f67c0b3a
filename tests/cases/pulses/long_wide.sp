* edge counter case: a pulse over the narrow limit on a 5 ms period
* A 5 ms cycle with OUT high for 300 us from 1.0 ms, 6% of the period and not narrow, edges of 2 us.
VOUT out 0 pwl(0 0 0.999m 0 1.001m 1.2 1.299m 1.2 1.301m 0 5.999m 0 6.001m 1.2 6.299m 1.2 6.301m 0
+ 10.999m 0 11.001m 1.2 11.299m 1.2 11.301m 0 13m 0)
.control
set num_threads=1
tran 1u 13m
write pulses.raw v(out)
set count_period = 5e-3
set count_cycles = 1
set count_after = 0.5e-3
set count_low = 0.12
set count_middle = 0.6
set count_high = 1.08
echo "count plan: period $count_period cycles $count_cycles after $count_after levels $count_low $count_middle $count_high"
.include ../../../benches/slicer/pulses_count.inc
.endc
.end
