* flatness against a power law of temperature
.control
* mt: temperature vector (C), mv: positive quantity over it (any unit),
* flat_exp: exponent x of the law; the figure is the worst gap of mv/T^x
* from its mean (%), T in kelvin
let flat_n = length(mv)
let flat_low = vecmin(mv)
if length(mt) ne flat_n
  echo "Error: flatness measure has $&flat_n values for a different number of temperatures"
end
if flat_n < 2
  echo "Error: flatness measure has fewer than 2 points"
end
if flat_low <= 0
  echo "Error: flatness measure needs a positive quantity, sees $&flat_low"
else
  let flat_q = mv/exp(flat_exp*ln(mt + 273.15))
  let flat_pct = 100*vecmax(abs(flat_q/mean(flat_q) - 1))
  echo "$figure = $&flat_pct"
end
.endc
