* return ratio of a self-biased loop from a current drawn at its diode node
.control
* rr_draw: change of the current drawn out of the mirror's diode node (A); rr_copy: change of an
* exact copy of the diode's current (A), same sign. With the loop closed the diode's current moves
* by rr_draw / (1 - L), so the figure is L = 1 - rr_draw / rr_copy
if rr_draw <= 0
  echo "Error: return ratio measure needs a positive drawn current"
end
if rr_copy <= 0
  echo "Error: return ratio measure: the copy does not follow the drawn current"
end
let rr_l = 1 - rr_draw / rr_copy
echo "$figure = $&rr_l"
.endc
