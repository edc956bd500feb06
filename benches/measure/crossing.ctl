* first crossing of a level, interpolated between samples
.control
* mt: sweep vector (e.g. temperature, C), mv: signal over it, cross_at: level,
* cross_dir: 1 for the first rising crossing, -1 for the first falling one;
* the figure is the crossing in units of mt, also left in cross_t for a
* measure that follows (and removed when there is none)
unlet cross_t
let cross_n = length(mv)
let cross_k = -1
if length(mt) ne cross_n
  echo "Error: crossing measure has $&cross_n values for a different number of sweep points"
end
if abs(cross_dir) ne 1
  echo "Error: crossing measure needs a direction of 1 (rising) or -1 (falling)"
end
let cross_i = 0
while cross_i < cross_n - 1
  if cross_k < 0
    if cross_dir > 0
      if mv[cross_i] < cross_at
        if mv[cross_i+1] >= cross_at
          let cross_k = cross_i
        end
      end
    else
      if mv[cross_i] >= cross_at
        if mv[cross_i+1] < cross_at
          let cross_k = cross_i
        end
      end
    end
  end
  let cross_i = cross_i + 1
end
if cross_k < 0
  echo "Error: signal never crosses $&cross_at in the direction $&cross_dir"
else
  let cross_f = (cross_at - mv[cross_k])/(mv[cross_k+1] - mv[cross_k])
  let cross_t = mt[cross_k] + cross_f*(mt[cross_k+1] - mt[cross_k])
  echo "$figure = $&cross_t"
end
.endc
