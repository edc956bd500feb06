* step overshoot
.control
* mv: vector over time (V); step_at: step time (s), last sample is the final value
let over_pre = (time lt step_at)
let over_post = (time ge step_at)
if (mean(over_pre) * length(over_pre)) < 2
  echo "Error: overshoot measure has no samples before the step"
end
let over_near = over_pre * (time gt 0.9 * step_at)
let over_start = mean(mv * over_near) / mean(over_near)
let over_fin = mv[length(mv) - 1]
let over_step = over_fin - over_start
if abs(over_step) < 1e-6
  echo "Error: overshoot measure sees no step"
end
let over_hi = vecmax(mv * over_post - 1e3 * over_pre)
let over_lo = vecmin(mv * over_post + 1e3 * over_pre)
let over_rise = (over_hi - over_fin) / abs(over_step)
let over_fall = (over_fin - over_lo) / abs(over_step)
if over_step > 0
  let over_pct = 100 * over_rise
else
  let over_pct = 100 * over_fall
end
if over_pct < 0
  let over_pct = 0
end
echo "$figure = $&over_pct"
.endc
