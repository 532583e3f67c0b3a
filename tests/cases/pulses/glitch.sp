* edge counter case: one chatter glitch
* The clean wave of clean.sp with OUT low from 1.27 ms to 1.29 ms, two edges and two pulses of 20 us.
VOUT out 0 pwl(0 0 0.249m 0 0.251m 1.2 0.749m 1.2 0.751m 0 1.249m 0 1.251m 1.2 1.269m 1.2 1.271m 0 1.289m 0 1.291m 1.2 1.749m 1.2 1.751m 0
+ 2.249m 0 2.251m 1.2 2.749m 1.2 2.751m 0 3.249m 0 3.251m 1.2 3.5m 1.2)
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
