* supply rejection at one frequency
.control
* mv: output phasor per volt of supply ripple, from an ac run at the one frequency of interest
let psrr_gain = vecmax(mag(mv))
if psrr_gain = 0
  echo "Error: supply rejection measure sees no output"
end
let psrr_db = -20 * log10(psrr_gain)
echo "$figure = $&psrr_db"
.endc
