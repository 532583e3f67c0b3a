* slicer supply current while slicing the log-law stimulus
.param freq=10k level=0.4 shape=0 phase=0
.param ibf=2n ibc=1n
.include stimulus.inc
.param average_start = {0.051/freq + max(0.2/freq, min(2m, 2/freq))}
.csparam current_from = {average_start}
.csparam current_to = {average_start + 1/freq}
.csparam current_step = {1/(100*freq)}
.csparam current_threshold = {vdd/2}

* STIMULUS
* As in pulses.sp, IN is held at the wave's cycle mean until the release at 5.1% of the period.
* The current is averaged over one whole cycle from 0.2 of a period after the release, or up to
* 2 ms where that is under two periods, with REF free.
VDD vdd 0 {vdd}
XWAVE wave loglaw freq={freq} level={level} shape={shape} phase={phase - 0.051}
VHOLDIN hold_in 0 pwl(0 1 {0.05/freq} 1 {0.051/freq} 0)
BIN in 0 V = v(hold_in) * loglaw_mean + (1 - v(hold_in)) * v(wave)

* BIAS LINES
* Both bias currents flow from VDD through the slicer's diodes into these sinks, so the supply
* current holds them.
IBF ibf 0 {ibf}
CBF ibf vdd 1p
IBC ibc 0 {ibc}
CBC ibc vdd 1p

XDUT in ref out ibf ibc vdd 0 slicer
COUT out 0 50f

* The numerics of pulses.sp, for the same stiff edges and floating nodes.
.options method=gear chgtol=1e-18 trtol=1 rshunt=1e13 reltol=1e-4
.nodeset v(xdut.down1)=0 v(xdut.down2)=0

.control
set num_threads=1
optran 1 1 1 100u 200m 0
tran $&current_step $&current_to

* CURRENT, WHILE SLICING
* The figure stands only where OUT rose and fell once in the averaged cycle.
meas tran supply avg i(vdd) from=$&current_from to=$&current_to
let rises = 0
let falls = 0
let rise_next = 1
while rise_next le 3
  let edge = -1
  meas tran edge when v(out)=$&current_threshold rise=$&rise_next from=$&current_from to=$&current_to
  if edge gt 0
    let rises = rises + 1
  end
  let edge = -1
  meas tran edge when v(out)=$&current_threshold fall=$&rise_next from=$&current_from to=$&current_to
  if edge gt 0
    let falls = falls + 1
  end
  let rise_next = rise_next + 1
end
let current_edges = rises + falls
print current_edges
if (rises eq 1) * (falls eq 1)
  let idd_na = -1e9 * supply
  print idd_na
else
  echo "current: OUT rose $&rises and fell $&falls times in one cycle, so it did not slice"
  echo "idd_na = failed"
end
.endc
.end
