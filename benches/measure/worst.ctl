* largest of a set of figures
.control
* worst_of: the figures, one a case, at least two; the figure is the largest
if length(worst_of) < 2
  echo "Error: worst-case measure needs at least two figures"
end
let worst_max = vecmax(worst_of)
echo "$figure = $&worst_max"
.endc
