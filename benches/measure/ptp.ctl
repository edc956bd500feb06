* peak-to-peak in a window
.control
* mv: vector over time (V); ptp_from, ptp_to: window (s)
let ptp_in = (time ge ptp_from) * (time le ptp_to)
if (mean(ptp_in) * length(ptp_in)) < 10
  echo "Error: peak-to-peak window holds fewer than 10 samples"
end
let ptp_hi = vecmax(mv * ptp_in - 1e3 * (1 - ptp_in))
let ptp_lo = vecmin(mv * ptp_in + 1e3 * (1 - ptp_in))
let ptp_mv = (ptp_hi - ptp_lo) * 1e3
echo "$figure = $&ptp_mv"
.endc
