* The including deck runs a transient with the slicer's output on node out, and sets the variables
* count_period (s), count_cycles, count_after (s), the earliest start of the window, and
* count_low, count_middle and count_high (V), the three levels at which edges are counted.
* python/pulses.py counts the same window from the raw file by the same rule.

* WINDOW
* The window opens in the middle of the first low phase after count_after, where no edge is near,
* both found at the middle level. It opens at count_after itself where there is no low phase or
* the run is too short for it.
let count_end = time[length(time) - 1]
let count_span = $count_cycles * $count_period
let count_start = $count_after
let count_fall = -1
meas tran count_fall when v(out)=$count_middle fall=1 from=$count_after
if count_fall gt 0
  let count_rise = -1
  meas tran count_rise when v(out)=$count_middle rise=1 from=$&count_fall
  if count_rise gt 0
    if (count_fall + count_rise) / 2 + count_span le count_end
      let count_start = (count_fall + count_rise) / 2
    end
  end
end
let count_stop = count_start + count_span

* EDGES AT EACH LEVEL
* OUT's pull-up is current-limited, so a short glitch can stay below the middle level and still
* switch a gate with a lower threshold. Edges of each sense are counted at each of the three
* levels, each with the pulse that follows it, the time to the next edge of the other sense inside
* the window.
let count_levels = vector(3)
let count_levels[0] = $count_low
let count_levels[1] = $count_middle
let count_levels[2] = $count_high
let count_rises = vector(3)
let count_falls = vector(3)
let count_narrows = vector(3)
let count_narrow_limit = 0.05 * $count_period
let count_index = 0
while count_index lt 3
  let count_level = count_levels[count_index]
  let count_rises[count_index] = 0
  let count_falls[count_index] = 0
  let count_narrows[count_index] = 0

  * RISING EDGES
  let count_next = 1
  while count_next gt 0
    let count_edge = -1
    meas tran count_edge when v(out)=$&count_level rise=$&count_next from=$&count_start to=$&count_stop
    if count_edge lt 0
      break
    end
    let count_rises[count_index] = count_rises[count_index] + 1
    let count_after_edge = -1
    meas tran count_after_edge when v(out)=$&count_level fall=1 from=$&count_edge to=$&count_stop
    if count_after_edge gt 0
      if count_after_edge - count_edge lt count_narrow_limit
        let count_narrows[count_index] = count_narrows[count_index] + 1
      end
    end
    let count_next = count_next + 1
  end

  * FALLING EDGES
  let count_next = 1
  while count_next gt 0
    let count_edge = -1
    meas tran count_edge when v(out)=$&count_level fall=$&count_next from=$&count_start to=$&count_stop
    if count_edge lt 0
      break
    end
    let count_falls[count_index] = count_falls[count_index] + 1
    let count_after_edge = -1
    meas tran count_after_edge when v(out)=$&count_level rise=1 from=$&count_edge to=$&count_stop
    if count_after_edge gt 0
      if count_after_edge - count_edge lt count_narrow_limit
        let count_narrows[count_index] = count_narrows[count_index] + 1
      end
    end
    let count_next = count_next + 1
  end
  let count_index = count_index + 1
end

* FIGURES
* Each of the six counts must equal the cycles, and miscount adds every difference and every
* narrow pulse at every level.
let miscount = 0
let count_index = 0
while count_index lt 3
  let miscount = miscount + abs(count_rises[count_index] - $count_cycles) + abs(count_falls[count_index] - $count_cycles) + count_narrows[count_index]
  let count_index = count_index + 1
end
let window_start = count_start
let window_stop = count_stop
let edges_rising_low = count_rises[0]
let edges_rising_middle = count_rises[1]
let edges_rising_high = count_rises[2]
let edges_falling_low = count_falls[0]
let edges_falling_middle = count_falls[1]
let edges_falling_high = count_falls[2]
let pulses_narrow_low = count_narrows[0]
let pulses_narrow_middle = count_narrows[1]
let pulses_narrow_high = count_narrows[2]
print window_start window_stop
print edges_rising_low edges_rising_middle edges_rising_high
print edges_falling_low edges_falling_middle edges_falling_high
print pulses_narrow_low pulses_narrow_middle pulses_narrow_high
print miscount
