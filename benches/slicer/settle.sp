* slicer reference, settling after a step of the input's DC level
.param ibf=2n ibc=1n level=0.4 step=0.1
.param onset=1m edge=1u
.csparam settle_onset = {onset}

VDD vdd 0 {vdd}
* IN is driven through 1 kohm. With an ideal source on IN, the step from 0.8 V to 0.9 V at ss_cold
* stopped with a time step too small at 25.8 ms, blamed on the source's branch current. The
* resistor drops nanovolts at IN's gate currents.
VIN source 0 dc {level+step} pwl(0 {level} {onset} {level} {onset+edge} {level+step})
RIN source in 1k
IBF ibf 0 {ibf}
IBC ibc 0 {ibc}
XDUT in ref out ibf ibc vdd 0 slicer
COUT out 0 50f

* The comparator's output edges are stiff, and with the default trapezoidal integration some steps
* stopped with a time step too small. Gear integration and tighter charge and truncation
* tolerances let them finish.
.options method=gear chgtol=1e-18 trtol=1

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
