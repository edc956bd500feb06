BUNTING-VREF output noise
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 dc {vdd} ac 1

.control
op
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
noise v(vref) vsup dec 10 10 1meg 1
setplot noise1
wrdata noise.dat onoise_spectrum
let vn_10k_nv = 1e9 * onoise_spectrum[30]
let freq_10k = real(frequency[30])
echo "noise at $&freq_10k Hz"
echo "vn_10k_nv = $&vn_10k_nv"
setplot noise2
let vn_total_uv = 1e6 * onoise_total
echo "vn_total_uv = $&vn_total_uv"
setplot op1
source benches/measure/alive.ctl
.endc
.end
