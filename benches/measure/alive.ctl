* reference running check
.control
* alive_vref: output (V); alive_kick: kick gate drive (V); alive_sense: sense margin (V): the start-up's
* sense node less half the nominal supply, above 0 while 0.7 of the cascoded I0 copy outweighs its pull-up
let alive_low = vecmin(alive_vref)
let alive_high = vecmax(alive_vref)
let alive_drive = vecmax(abs(alive_kick))
let alive_margin = vecmin(alive_sense)
if alive_low < 0.7
  echo "Error: reference not running: VREF falls to $&alive_low V"
end
if alive_high > 0.95
  echo "Error: reference not running: VREF rises to $&alive_high V"
end
if alive_drive > 0.05
  echo "Error: start-up kick still driven by $&alive_drive V"
end
if alive_margin < 0
  echo "Error: sense copy not conducting"
end
.endc
