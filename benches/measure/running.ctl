* bias generator running check
.control
* run_kick: start-up kick gate drive (V); run_sense: sense margin (V): the start-up's sense node less
* half the nominal supply, above 0 while 0.7 of the cascoded I0 copy outweighs its pull-up
let run_drive = vecmax(abs(run_kick))
let run_margin = vecmin(run_sense)
if run_drive > 0.05
  echo "Error: generator not running: kick gate driven up to $&run_drive V"
end
if run_margin < 0
  echo "Error: generator not running: sense node $&run_margin V below its threshold"
end
.endc
