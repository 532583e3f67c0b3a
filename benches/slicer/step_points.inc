* Points of a piecewise-linear source that holds step_old until step_time, moves to step_new within
* a thousandth of the period and then holds it. Only the value from the stop onwards matters, so
* the earlier history of the source is not kept.
let step_points = vector(8)
let step_points[1] = step_old
let step_points[2] = step_time
let step_points[3] = step_old
let step_points[4] = step_time + 0.001 * pulse_period
let step_points[5] = step_new
let step_points[6] = long_end + pulse_period
let step_points[7] = step_new
