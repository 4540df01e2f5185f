* noise: input-referred noise current, 100 kHz to 35 MHz
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p

vdd vdd 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror

xpd pd j 0 photodiode cd={cd}
ipd j 0 dc 0 ac 1
xdut pd outp outn iref vdd 0 regainlift
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
* KLU breaks .noise: the default sparse solver stays
noise v(outp,outn) ipd dec 40 100k 35meg
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
echo "in_rms_na = $&in_rms_na"
echo "out_rms_uv = $&out_rms_uv"
.endc
.end
