* slicer reference, settling after a step of the input's DC level
.param ibf=2n level=0.4 step=0.1
.param onset=1m edge=1u
.csparam settle_onset = {onset}

VDD vdd 0 {vdd}
VIN in 0 dc {level+step} pwl(0 {level} {onset} {level} {onset+edge} {level+step})
IBF ibf 0 {ibf}
XDUT in ref ibf vdd 0 slicer

.control
set num_threads=1

* OPERATING POINTS
* Where Newton's method fails, ngspice falls back on a pseudo-transient from the supplies up. Its
* default of 10 us leaves REF far from its level, so the fallback runs 200 ms, over 20 tau at
* every corner, in steps of 100 us.
optran 1 1 1 100u 200m 0

* FINAL VALUE
* op takes VIN's dc value, the level after the step. The transient starts from the pwl's value at time 0.
op
let final = v(ref)
set settle_final = "$&final"

* STEP
* 80 ms after the step, in time steps of at most 50 us
let run_end = settle_onset + 80m
tran 50u $&run_end 0 50u
.include settle_measure.inc
.endc
.end
