* breakpoint of a correction current and the shunt ratio's slope beyond it
.control
* mt: sweep vector (C), ascending; mv: a correction current over I0 over it;
* bp_at: the level that marks the break; bp_dir: 1 where mv rises through it
* (the break's far side is hotter), -1 where it falls (the far side is colder);
* bp_span: the chord's width beyond the break (K); bp_base, bp_gain: the
* read-out of the shunt ratio q = bp_base + mv/bp_gain; bp_figure: the name of
* the slope figure. Prints the break (units of mt) under $figure and the
* slope of q over the chord relative to q at its middle (%/K) under $bp_figure.
* A signal that never crosses prints both as failed, so that only their own
* rows fail; a garbled input is an error.
let bp_n = length(mv)
let bp_k = -1
if length(mt) ne bp_n
  echo "Error: breakpoint measure has $&bp_n values for a different number of sweep points"
end
if abs(bp_dir) ne 1
  echo "Error: breakpoint measure needs a direction of 1 (rising) or -1 (falling)"
end
if bp_span <= 0
  echo "Error: breakpoint measure needs a chord of positive width"
end
if bp_gain eq 0
  echo "Error: breakpoint measure has a read-out gain of 0"
end
let bp_i = 0
while bp_i < bp_n - 1
  if mt[bp_i+1] <= mt[bp_i]
    echo "Error: breakpoint measure needs an ascending sweep"
  end
  if bp_k < 0
    if bp_dir > 0
      if mv[bp_i] < bp_at
        if mv[bp_i+1] >= bp_at
          let bp_k = bp_i
        end
      end
    else
      if mv[bp_i] >= bp_at
        if mv[bp_i+1] < bp_at
          let bp_k = bp_i
        end
      end
    end
  end
  let bp_i = bp_i + 1
end
if bp_k < 0
  echo "$figure = failed"
  echo "$bp_figure = failed"
else
  let bp_t = mt[bp_k] + (bp_at - mv[bp_k])/(mv[bp_k+1] - mv[bp_k])*(mt[bp_k+1] - mt[bp_k])
  echo "$figure = $&bp_t"
  * the chord runs from the break to bp_span beyond it, on the side where mv grows
  let bp_x = vector(2)
  let bp_x[0] = bp_t
  let bp_x[1] = bp_t + bp_dir*bp_span
  let bp_y = vector(2)
  let bp_hit = vector(2)*0
  let bp_j = 0
  while bp_j < 2
    let bp_i = 0
    while bp_i < bp_n - 1
      if bp_hit[bp_j] eq 0
        if mt[bp_i] <= bp_x[bp_j]
          if mt[bp_i+1] >= bp_x[bp_j]
            let bp_f = (bp_x[bp_j] - mt[bp_i])/(mt[bp_i+1] - mt[bp_i])
            let bp_y[bp_j] = mv[bp_i] + bp_f*(mv[bp_i+1] - mv[bp_i])
            let bp_hit[bp_j] = 1
          end
        end
      end
      let bp_i = bp_i + 1
    end
    let bp_j = bp_j + 1
  end
  if vecmin(bp_hit) eq 0
    echo "$bp_figure = failed"
  else
    let bp_q = bp_base + bp_y/bp_gain
    let bp_pct = 100*(bp_q[1] - bp_q[0])/(bp_x[1] - bp_x[0])/mean(bp_q)
    echo "$bp_figure = $&bp_pct"
  end
end
.endc
