* ratio of two figures
.control
* ratio_num, ratio_den: one value each; the figure is ratio_num / ratio_den
if length(ratio_num) ne 1
  echo "Error: ratio measure needs one numerator value"
end
if length(ratio_den) ne 1
  echo "Error: ratio measure needs one denominator value"
end
if ratio_den <= 0
  echo "Error: ratio measure needs a positive denominator"
end
let ratio_q = ratio_num/ratio_den
echo "$figure = $&ratio_q"
.endc
