* The including deck runs a transient with REF on node ref, and sets the vector settle_onset
* to the time of the step and the variable settle_final to REF's final value in volts.

* BAND AROUND THE FINAL VALUE
let settle_band = 5m
let settle_error = v(ref) - $settle_final
let settle_outside = abs(settle_error) gt settle_band
let settle_late = settle_outside and (time ge settle_onset)
let settle_end = length(time) - 1

* LAST SAMPLE OUTSIDE AFTER THE STEP
let settle_index = vector(length(time))
let settle_last = vecmax(settle_late * settle_index)

* FIGURE, OR FAILED
* A failed figure prints as the word failed, which signoff reads as a failed measure.
if settle_outside[settle_end]
  let settle_miss_mv = settle_error[settle_end] * 1000
  echo "settle: REF ends $&settle_miss_mv mV from its final value"
  set settle_figure = failed
else
  if settle_late[settle_last] eq 0
    echo "settle: REF never leaves the band after the step"
    set settle_figure = failed
  else
    * crossing of the band's edge, between the last sample outside and the next
    let settle_before = settle_error[settle_last]
    let settle_after = settle_error[settle_last + 1]
    let settle_edge = settle_band * settle_before / abs(settle_before)
    let settle_span = time[settle_last + 1] - time[settle_last]
    let settle_time = time[settle_last] + settle_span * (settle_before - settle_edge) / (settle_before - settle_after)
    let settle_ms = (settle_time - settle_onset) * 1000
    set settle_figure = "$&settle_ms"
  end
end
echo "t_settle_ms = $settle_figure"
