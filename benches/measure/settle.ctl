* settling time into a 1% band
.control
* mv: output vector over time (V), its last sample taken as final value
let settle_fin = mv[length(mv) - 1]
if abs(settle_fin) < 1e-3
  echo "Error: settling measure has no final value"
end
let settle_out = abs(mv - settle_fin) gt 0.01 * abs(settle_fin)
let settle_t = vecmax(time * settle_out) * 1e6
echo "$figure = $&settle_t"
.endc
