* comparator trip points, hysteresis and switching time, with REF held by a source
.param ref=0.4 ibc=1n span=15m ramp=15m amplitude=20m frequency=10k sine=0 switching=1
.csparam half = {vdd/2}
.csparam low = {0.1*vdd}
.csparam high = {0.9*vdd}
.csparam reference = {ref}
.csparam ramp_end = {2*ramp}
.csparam cycle = {1/frequency}
.csparam sine_end = {3/frequency}
.csparam sine_step = {1e-3/frequency}
.csparam switching_run = {switching}

* STIMULUS
* A slow triangle of IN about REF first, then a sine that starts at its trough. R follows IN,
* as the filter's replica loop holds it at IN's DC level.
VDD vdd 0 {vdd}
VREF ref 0 {ref}
VRAMP in swing pwl(0 {-span*(1-sine)} {ramp} {span*(1-sine)} {2*ramp} {-span*(1-sine)})
VSINE swing ref sin(0 {amplitude*sine} {frequency} 0 0 -90)
IBC ibc 0 {ibc}
XDUT in ref in out ibc vdd 0 comparator
COUT out 0 50f

* The IBC node is driven by an ideal current source and takes a kick at every output edge,
* where ngspice's default charge and truncation tolerances stop some mismatch samples with a
* time step too small. Tighter ones and gear integration let every sample finish.
.options method=gear chgtol=1e-18 trtol=1

.control
set num_threads=1

* OPERATING POINT
* Where Newton's method fails, as it does for some mismatch samples at ss_cold, ngspice falls back
* on a pseudo-transient from the supplies up. Its default of 10 us leaves the bias nodes far from
* their level, so the fallback runs 200 ms in steps of 100 us.
optran 1 1 1 100u 200m 0

* TRIP POINTS
* 2 mV per ms. A latch delay of 40 us moves each trip point 0.08 mV outward.
tran 5u $&ramp_end 0 5u
meas tran up find v(in) when v(out)=$&half rise=1
meas tran down find v(in) when v(out)=$&half fall=1
let hyst_mv = (up - down)*1000
let trip_mv = ((up + down)/2 - reference)*1000
print hyst_mv trip_mv

* SWITCHING TIME AND SUPPLY CURRENT
* The second rising and falling edges, after the start-up edge, and the current over the last two cycles
* A run for the trip points alone sets switching=0.
if switching_run > 0
  alterparam sine=1
  reset
  tran $&sine_step $&sine_end 0 $&sine_step
  meas tran rise_low when v(out)=$&low rise=2
  meas tran rise_high when v(out)=$&high rise=2
  meas tran fall_high when v(out)=$&high fall=2
  meas tran fall_low when v(out)=$&low fall=2
  meas tran crossing when v(in)=$&reference rise=2
  meas tran edge when v(out)=$&half rise=2
  meas tran supply avg i(vdd) from=$&cycle to=$&sine_end
  let t_rise_us = (rise_high - rise_low)*1e6
  let t_fall_us = (fall_low - fall_high)*1e6
  let t_switch_us = t_rise_us
  if t_fall_us > t_rise_us
    let t_switch_us = t_fall_us
  end
  let delay_us = (edge - crossing)*1e6
  let idd_na = -supply*1e9
  print t_rise_us t_fall_us t_switch_us delay_us idd_na
end
.endc
.end
