* value of a signal at one sweep point, interpolated between samples
.control
* mt: sweep vector, ascending, mv: signal over it, at_x: the point (units of mt);
* the figure is mv at at_x
let at_n = length(mv)
let at_hit = 0
if length(mt) ne at_n
  echo "Error: value measure has $&at_n values for a different number of sweep points"
end
let at_i = 0
while at_i < at_n - 1
  if mt[at_i+1] <= mt[at_i]
    echo "Error: value measure needs an ascending sweep"
  end
  if at_hit eq 0
    if mt[at_i] <= at_x
      if mt[at_i+1] >= at_x
        let at_f = (at_x - mt[at_i])/(mt[at_i+1] - mt[at_i])
        let at_y = mv[at_i] + at_f*(mv[at_i+1] - mv[at_i])
        let at_hit = 1
      end
    end
  end
  let at_i = at_i + 1
end
if at_hit eq 0
  echo "Error: point $&at_x lies outside the sweep"
else
  echo "$figure = $&at_y"
end
.endc
