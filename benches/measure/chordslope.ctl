* relative slope of a linear read-out over a chord
.control
* mt: sweep vector (C), ascending, mv: signal over it, chord_from and chord_to:
* the chord's ends (C), chord_base and chord_gain: the read-out
* q = chord_base + mv/chord_gain; the figure is the slope of q over the chord
* relative to q at its middle (%/K), with mv interpolated at both ends
let chord_n = length(mv)
if length(mt) ne chord_n
  echo "Error: chord measure has $&chord_n values for a different number of sweep points"
end
if abs(chord_to - chord_from) < 1e-9
  echo "Error: chord measure has a chord of zero width"
end
if chord_gain eq 0
  echo "Error: chord measure has a read-out gain of 0"
end
let chord_x = vector(2)
let chord_x[0] = chord_from
let chord_x[1] = chord_to
let chord_y = vector(2)
let chord_hit = vector(2)*0
let chord_j = 0
while chord_j < 2
  let chord_i = 0
  while chord_i < chord_n - 1
    if mt[chord_i+1] <= mt[chord_i]
      echo "Error: chord measure needs an ascending sweep"
    end
    if chord_hit[chord_j] eq 0
      if mt[chord_i] <= chord_x[chord_j]
        if mt[chord_i+1] >= chord_x[chord_j]
          let chord_f = (chord_x[chord_j] - mt[chord_i])/(mt[chord_i+1] - mt[chord_i])
          let chord_y[chord_j] = mv[chord_i] + chord_f*(mv[chord_i+1] - mv[chord_i])
          let chord_hit[chord_j] = 1
        end
      end
    end
    let chord_i = chord_i + 1
  end
  let chord_j = chord_j + 1
end
if vecmin(chord_hit) eq 0
  echo "Error: chord from $&chord_from to $&chord_to C leaves the sweep"
else
  let chord_q = chord_base + chord_y/chord_gain
  let chord_pct = 100*(chord_q[1] - chord_q[0])/(chord_x[1] - chord_x[0])/mean(chord_q)
  echo "$figure = $&chord_pct"
end
.endc
