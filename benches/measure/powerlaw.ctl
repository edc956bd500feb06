* power-law exponent by least squares on the logs
.control
* mt: temperature vector (C), mv: positive quantity over it (any unit);
* the figure is x of the best fit mv = c T^x, T in kelvin
let law_n = length(mv)
let law_low = vecmin(mv)
if length(mt) ne law_n
  echo "Error: power-law measure has $&law_n values for a different number of temperatures"
end
if law_n < 3
  echo "Error: power-law measure has fewer than 3 points"
end
if vecmax(mt) - vecmin(mt) < 1
  echo "Error: power-law sweep spans less than 1 K"
end
if law_low <= 0
  echo "Error: power-law measure needs a positive quantity, sees $&law_low"
else
  let law_lnt = ln(mt + 273.15)
  let law_lnv = ln(mv)
  let law_mx = mean(law_lnt)
  let law_my = mean(law_lnv)
  let law_x = (mean(law_lnt*law_lnv) - law_mx*law_my)/(mean(law_lnt*law_lnt) - law_mx*law_mx)
  echo "$figure = $&law_x"
end
.endc
