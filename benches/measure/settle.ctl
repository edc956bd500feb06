* settling time into a 1% band
.control
* mv: output vector over time (V), its last sample taken as final value
* settle_from: start of the event (s); the figure counts from there
* settle_lo, settle_hi: window of a valid final value (V); outside it the
*   output never settled, and the figure is the whole record after the event
let settle_fin = mv[length(mv) - 1]
let settle_end = time[length(time) - 1]
let settle_span = settle_hi - settle_lo
if settle_span <= 0
  echo "Error: settling measure has an empty final-value window"
end
let settle_out = (abs(mv - settle_fin) gt 0.01 * abs(settle_fin)) * (time ge settle_from)
let settle_t = (vecmax(time * settle_out) - settle_from) * 1e6
if settle_t < 0
  let settle_t = 0
end
if (settle_fin < settle_lo) or (settle_fin > settle_hi)
  echo "final value $&settle_fin V is outside its window: not settled within the record"
  let settle_t = (settle_end - settle_from) * 1e6
end
echo "$figure = $&settle_t"
.endc
