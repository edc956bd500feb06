* settling time into a 1% band
.control
* mv: output vector over time (V), its last sample taken as final value
* settle_from: start of the event (s); the figure counts from there
let settle_fin = mv[length(mv) - 1]
if abs(settle_fin) < 1e-3
  echo "Error: settling measure has no final value"
end
let settle_out = (abs(mv - settle_fin) gt 0.01 * abs(settle_fin)) * (time ge settle_from)
let settle_t = (vecmax(time * settle_out) - settle_from) * 1e6
if settle_t < 0
  let settle_t = 0
end
echo "$figure = $&settle_t"
.endc
