* The including deck runs a transient with the slicer's output on node out, and sets the variables
* count_period (s), count_cycles, count_after (s), the earliest start of the window, and
* count_threshold (V). python/pulses.py counts the same window from the raw file by the same rule.

* WINDOW
* The window opens in the middle of the first low phase after count_after, where no edge is near.
* It opens at count_after itself where there is no low phase or the run is too short for it.
let count_end = time[length(time) - 1]
let count_span = $count_cycles * $count_period
let count_start = $count_after
let count_fall = -1
meas tran count_fall when v(out)=$count_threshold fall=1 from=$count_after
if count_fall gt 0
  let count_rise = -1
  meas tran count_rise when v(out)=$count_threshold rise=1 from=$&count_fall
  if count_rise gt 0
    if (count_fall + count_rise) / 2 + count_span le count_end
      let count_start = (count_fall + count_rise) / 2
    end
  end
end
let count_stop = count_start + count_span

* EDGES OF EACH SENSE, EACH WITH THE PULSE THAT FOLLOWS IT
* A pulse is the time from an edge to the next edge of the other sense inside the window.
let count_narrow_limit = 0.05 * $count_period
let count_rises = 0
let count_falls = 0
let count_narrow = 0
let count_next = 1
while count_next gt 0
  let count_edge = -1
  meas tran count_edge when v(out)=$count_threshold rise=$&count_next from=$&count_start to=$&count_stop
  if count_edge lt 0
    break
  end
  let count_rises = count_rises + 1
  let count_after_edge = -1
  meas tran count_after_edge when v(out)=$count_threshold fall=1 from=$&count_edge to=$&count_stop
  if count_after_edge gt 0
    if count_after_edge - count_edge lt count_narrow_limit
      let count_narrow = count_narrow + 1
    end
  end
  let count_next = count_next + 1
end
let count_next = 1
while count_next gt 0
  let count_edge = -1
  meas tran count_edge when v(out)=$count_threshold fall=$&count_next from=$&count_start to=$&count_stop
  if count_edge lt 0
    break
  end
  let count_falls = count_falls + 1
  let count_after_edge = -1
  meas tran count_after_edge when v(out)=$count_threshold rise=1 from=$&count_edge to=$&count_stop
  if count_after_edge gt 0
    if count_after_edge - count_edge lt count_narrow_limit
      let count_narrow = count_narrow + 1
    end
  end
  let count_next = count_next + 1
end

* FIGURES
let miscount = abs(count_rises - $count_cycles) + abs(count_falls - $count_cycles) + count_narrow
let window_start = count_start
let window_stop = count_stop
let edges_rising = count_rises
let edges_falling = count_falls
let pulses_narrow = count_narrow
print window_start window_stop edges_rising edges_falling pulses_narrow
print miscount
