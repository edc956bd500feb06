* box-method drift
.control
* mt: temperature vector (C), mv: output vector (V), figure: name to print
let drift_span = vecmax(mt) - vecmin(mt)
if drift_span < 1
  echo "Error: drift sweep spans less than 1 K"
end
let drift_mean = mean(mv)
let drift_tc = (vecmax(mv) - vecmin(mv)) / (drift_mean * drift_span) * 1e6
echo "$figure = $&drift_tc"
.endc
