* line regulation
.control
* mv: output vector (V); ms: supply vector (V), same length
let line_span = abs(ms[length(ms) - 1] - ms[0])
if line_span < 0.01
  echo "Error: line measure spans less than 10 mV of supply"
end
let line_reg = abs(mv[length(mv) - 1] - mv[0]) / line_span * 1e3
echo "$figure = $&line_reg"
.endc
