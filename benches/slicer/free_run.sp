* slicer REF over a free run of the log-law stimulus, the second simulation of the pulses hand check
.param freq=200 level=0.4 shape=0 phase=0
.param ibf=2n ibc=1n cycles=10
.include stimulus.inc
.csparam run_period = {1/freq}
.csparam run_end = {cycles/freq}
.csparam last_from = {(cycles - 1)/freq}
.csparam before_from = {(cycles - 2)/freq}
.csparam run_step = {1/(100*freq)}
.csparam run_tmax = {1/(1000*freq)}

* STIMULUS
* The operating point holds IN at the level, which gives the filter's DC offset there. IN then
* follows the wave from time 0 with nothing held, and REF settles towards its periodic level.
VDD vdd 0 {vdd}
XWAVE wave loglaw freq={freq} level={level} shape={shape} phase={phase}
VHOLDIN hold_in 0 pwl(0 1 1n 0)
BIN in 0 V = v(hold_in) * {level} + (1 - v(hold_in)) * v(wave)

* BIAS LINES AND LOAD
* As in the pulses bench.
IBF ibf 0 {ibf}
CBF ibf vdd 1p
IBC ibc 0 {ibc}
CBC ibc vdd 1p
XDUT in ref out ibf ibc vdd 0 slicer
COUT out 0 50f

* NUMERICS
* The pulses bench's options, so that both runs solve the same circuit the same way.
.options method=gear chgtol=1e-18 trtol=1 rshunt=1e13 reltol=1e-4
.options abstol=1e-14
.nodeset v(xdut.down1)=0 v(xdut.down2)=0

.control
set num_threads=1
optran 1 1 1 100u 200m 0

* OPERATING POINT AT THE LEVEL
* The tails of the filter's two input pairs weight their laws in the hand figure.
op
let ref_level_dc_mv = (v(ref) - v(in)) * 1000
let tail_pmos_na = abs(@n.xdut.xbias_b.nsg13_lv_pmos[ids]) * 1e9
let tail_nmos_na = abs(@n.xdut.xnmos_tail_b.nsg13_lv_nmos[ids]) * 1e9
print ref_level_dc_mv tail_pmos_na tail_nmos_na

* FREE RUN
* Ten cycles at 200 Hz are 50 ms, 10.6 times the filter's tau of 4.7 ms at tt, so a start error
* of 6 mV decays to under 0.2 uV.
tran $&run_step $&run_end 0 $&run_tmax

* LAST TWO CYCLES
* REF's average over the last cycle is the settled cycle average. Its change from the cycle
* before shows whether the run was long enough.
meas tran ref_last avg v(ref) from=$&last_from to=$&run_end
meas tran ref_before avg v(ref) from=$&before_from to=$&last_from
let free_average_mv = ref_last * 1000
let free_change_mv = (ref_last - ref_before) * 1000
print free_average_mv free_change_mv
.endc
.end
