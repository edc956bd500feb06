* steady-state check at the end of a record
.control
* mv: output over time (V); steady_span: the record's last stretch (s); steady_tol: the most
* the output may move within it (V); prints $figure, the move in mV, and refuses a record
* that is still moving or too short
let steady_end = time[length(time) - 1]
if steady_end < 2 * steady_span
  echo "Error: steady-state check: the record is shorter than twice its last stretch"
end
let steady_in = time ge (steady_end - steady_span)
let steady_fin = mv[length(mv) - 1]
let steady_move = vecmax(abs(mv - steady_fin) * steady_in)
let steady_mv = steady_move * 1e3
echo "$figure = $&steady_mv"
if steady_move > steady_tol
  echo "Error: output still moves $&steady_mv mV over the last stretch of the record"
end
.endc
