* chain_noise: input-referred noise of the chain to the la's last linear stage, and the sensitivity
.param cd=2p
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
xdut pd outp outn rxd en iref vdd 0 regainlift
xloads outp outn rxd vdd 0 pin_loads

ipd j 0 dc 0 ac 1

.control
set num_threads=1

* output noise at the last linear stage over the whole band, referred to pd
* by the mid-band gain (KLU breaks .noise: the default solver stays)
noise v(xdut.xopen.xnodes.xla.s4_p,xdut.xopen.xnodes.xla.s4_n) ipd dec 20 10k 3g
setplot noise2
set output_rms = "$&onoise_total"
ac dec 20 10k 3g
let gain = mag(v(xdut.xopen.xnodes.xla.s4_p) - v(xdut.xopen.xnodes.xla.s4_n))
let zt = mag(v(outp) - v(outn))
meas ac gain_mid find gain at=2meg
meas ac zt_mid find zt at=2meg
let in_rms_na = $output_rms / gain_mid * 1e9
let zt_kohm = zt_mid / 1e3
echo "in_rms_na = $&in_rms_na"
echo "zt_kohm = $&zt_kohm"
set in_rms = "$&in_rms_na"
set zt = "$&zt_mid"

* residual offset at outp - outn at the settled operating point (the loop's
* integrator carries no current there)
save outp outn
op
let vos = v(outp) - v(outn)
let vos_mv = vos * 1e3
echo "vos_mv = $&vos_mv"

* BER 1e-12: 14 times the rms noise plus the offset, both referred to pd
let sens_ua = (14 * $in_rms * 1e-9 + abs(vos) / $zt) * 1e6
echo "sens_ua = $&sens_ua"
.endc
.end
