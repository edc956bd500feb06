* generator and start-up as the top biases them, for block benches

* feed the generator and its start-up through 1 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 1
xig vdd 0 vbp vbpc vbn vbnc vref_igen

* load the bias lines as in the top: 0.98 pF MIM to each line's own rail
xdbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=16
xdbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=16
xdbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=16
xdbnc vbnc 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=16

* copy I0 out through one PU + PC unit into a 0.8 V ammeter
* the copy's PU in three 20 um fingers, as the drawn units are (the models bin by finger width)
xcu1 c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcu2 c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcu3 c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcc c2 vbpc c1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vi0 c2 0 0.8

* sense die temperature
btemp tsense 0 v=temper

* start the generator; placed last because ngspice draws each device's mismatch in netlist
* order, so the generator's and the copy's draws do not move with the start-up's device count
xsu vdd 0 vbp vbpc vbn vbnc vref_startup
