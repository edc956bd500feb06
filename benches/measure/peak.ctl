* largest magnitude over two signals
.control
* peak_a, peak_b: the signals, same unit, any lengths; the figure is the
* largest |value| of either
let peak_a_max = vecmax(abs(peak_a))
let peak_b_max = vecmax(abs(peak_b))
let peak_w = peak_a_max
if peak_b_max > peak_w
  let peak_w = peak_b_max
end
echo "$figure = $&peak_w"
.endc
