* frame_end: a 300-bit PRBS7 frame at 1 uA from the dark and back into it, with the dark's input noise, rxd record for the late edges
.param cd=2p ipk=1u noise_density=0
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.include $ROOT/benches/frame_end.inc
.include $ROOT/benches/frame_end_noise.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
xdut pd outp outn rxd en iref vdd 0 regainlift
xloads outp outn rxd vdd 0 pin_loads

* photocurrent: 0/ipk bits; the dark before the first bit, so .op leaves
* the loop where the idle does
gsig j 0 bits 0 {ipk}
* After the frame the decision sits near balance, where the noise toggles
* it: without the noise the record could not show rxd passing it.
ipd j 0 dc 0 ac 1
gnoise j 0 noise 0 {noise_density}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* white input noise of the density that gives the chain's output noise at
* its last linear stage, as in rxd_dark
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
save rxd
tran 0.1n 14.25u 0 1n
linearize
wrdata rxd.txt rxd
.endc
.end
