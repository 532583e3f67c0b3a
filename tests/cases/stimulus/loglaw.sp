* log-law stimulus, three cycles of each shape at 1 kHz
.param freq=1k level=0.4 shape=0
.include ../../../benches/slicer/stimulus.inc
.option abstol=1e-15 gmin=1e-15

XSRC in loglaw freq={freq} level={level} shape={shape}
XHALF half loglaw freq={freq} level={level} shape={shape} phase=0.5
VMEAN mean 0 {loglaw_mean}

.control
set num_threads=1
foreach shape 0 1 2
  alterparam shape = $shape
  reset

  * one cycle to start, then three whole cycles
  tran 1u 4m 0 1u
  meas tran high MAX v(in) from=1m to=4m
  meas tran low MIN v(in) from=1m to=4m
  meas tran average AVG v(in) from=1m to=4m
  let start = v(in)[0]
  let start_half = v(half)[0]
  let parameter = v(mean)[0]

  echo "shape_{$shape}_max = $&high"
  echo "shape_{$shape}_min = $&low"
  echo "shape_{$shape}_average = $&average"
  echo "shape_{$shape}_start = $&start"
  echo "shape_{$shape}_start_half = $&start_half"
  echo "shape_{$shape}_loglaw_mean = $&parameter"
end
.endc
.end
