* rxd_dark: no light, white noise at pd sized from .noise of the chain, rxd record
.param cd=2p noise_density=0
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.include $ROOT/benches/dark_noise.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
xdut pd outp outn rxd en iref vdd 0 regainlift
xloads outp outn rxd vdd 0 pin_loads

ipd j 0 dc 0 ac 1
gnoise j 0 noise 0 {noise_density}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Output noise of the chain to the la's last linear stage, and the integral
* of its squared gain from pd: white current noise of the density below gives
* the same output noise.
noise v(xdut.xopen.xnodes.xla.s4_p,xdut.xopen.xnodes.xla.s4_n) ipd dec 20 10k 3g
setplot noise2
set output_rms = "$&onoise_total"
ac dec 20 10k 3g
let gain_squared = mag(v(xdut.xopen.xnodes.xla.s4_p) - v(xdut.xopen.xnodes.xla.s4_n))^2
let gain_integral = integ(gain_squared)
let density = sqrt($output_rms^2 / gain_integral[length(gain_integral) - 1])
let noise_density_pa = density * 1e12
echo "noise_density_pa = $&noise_density_pa"

alterparam noise_density = $&density
reset
* 1 ns maximum step: the noise, a table of 2 ns samples in a behavioural
* source, sets no breakpoints of its own, and a step of 1 ns smooths it
* by < 0.1 dB at 70 MHz (doc/failures.md)
save rxd
tran 0.2n 5u 0 1n
linearize
wrdata rxd.txt rxd
.endc
.end
