BUNTING-VREF model fit: the transistors' temperature, supply and start-up behaviour
* Run by scripts/model_bench.py, which puts signoff's header and netlist in place of
* the schematic include below; it reads the data files written here.
.include design/bunting_vref.spice
.include benches/dut.inc
* one source for every analysis: dc and ac at the corner supply, a 10 us ramp in transient
vsup vsup 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
.save v(vref) v(tsense) v(vdd) v(xdut.xstart.kick) v(xdut.xstart.sense) i(vsup)

* every DC point falls back to gmin stepping from the last one: a short Newton try
* before it halves the time and lands within a microvolt of the default
.option itl2=10

.control
* every analysis first: sourcing a measure file loads it as a circuit
* running at the corner supply and temperature
op
* supply gain, 1 V ac on the supply
ac dec 20 10 100meg
* start-up from the 10 us ramp
tran 20n 80u 0 50n
* supply sweep down from above the range: the threshold where it stops, the supply slope of the current
dc vsup 2.0 0.8 -0.025
* temperature, correction on, then off
dc temp -40 125 2.5
alterparam ccen_on=0
reset
dc temp -40 125 2.5

setplot ac1
wrdata model_ac.dat v(vref)
setplot tran1
wrdata model_ramp.dat v(vdd) v(vref)
setplot dc1
wrdata model_supply.dat v(vdd) v(vref) i(vsup)
setplot dc2
wrdata model_temp_on.dat v(tsense) v(vref) i(vsup)
setplot dc3
wrdata model_temp_off.dat v(tsense) v(vref) i(vsup)

* the reference ran at the operating point and at every temperature, both ways
setplot op1
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
source benches/measure/alive.ctl
setplot dc2
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
source benches/measure/alive.ctl
setplot dc3
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
source benches/measure/alive.ctl
.endc
.end
