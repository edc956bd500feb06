* worst gap between two readings of the same quantities
.control
* gap_a, gap_b: the readings, in the same order and unit; the figure is the
* largest |gap_a - gap_b|, whichever reading is the larger
let gap_n = length(gap_a)
if length(gap_b) ne gap_n
  echo "Error: gap measure has $&gap_n readings against a different number"
else
  let gap_w = vecmax(abs(gap_a - gap_b))
  echo "$figure = $&gap_w"
end
.endc
