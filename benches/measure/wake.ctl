* settling and peak after a supply event
.control
* mv: output over time (V); ms: supply source over time (V); wake_ref: settled output (V)
* fig_settle: microseconds from the supply's arrival at its final value until mv stays within
*   1% of wake_ref; the whole record after that arrival if its last sample lies outside
* fig_peak: highest mv above wake_ref over the whole record, percent of wake_ref, 0 if never above
let wake_n = length(time) - 1
let wake_sup = ms[wake_n]
if wake_sup < 0.5
  echo "Error: wake measure: the supply ends at $&wake_sup V"
end
if wake_ref < 0.1
  echo "Error: wake measure: settled value $&wake_ref V is no reference"
end
let wake_moving = abs(ms - wake_sup) gt 1e-4 * wake_sup
let wake_from = vecmax(time * wake_moving)
let wake_end = time[wake_n]
if wake_end - wake_from < 1e-6
  echo "Error: wake measure: the record ends less than 1 us after the supply arrives"
end
let wake_out = (abs(mv - wake_ref) gt 0.01 * wake_ref) * (time ge wake_from)
let wake_settle = (vecmax(time * wake_out) - wake_from) * 1e6
if wake_settle < 0
  let wake_settle = 0
end
let wake_last = mv[wake_n]
if abs(wake_last - wake_ref) > 0.01 * wake_ref
  echo "output ends at $&wake_last V, outside 1% of $&wake_ref V: not settled within the record"
  let wake_settle = (wake_end - wake_from) * 1e6
end
let wake_peak = 100 * (vecmax(mv) - wake_ref) / wake_ref
if wake_peak < 0
  let wake_peak = 0
end
let wake_from_us = wake_from * 1e6
echo "supply final from $&wake_from_us us"
echo "$fig_settle = $&wake_settle"
echo "$fig_peak = $&wake_peak"
.endc
