* noise: input-referred noise current, 100 kHz to 35 MHz
.param cd=2p
.include $ROOT/benches/frontend.inc
ipd j 0 dc 0 ac 1

.control
set num_threads=1
* KLU breaks .noise: the default sparse solver stays
noise v(outp,outn) ipd dec 40 100k 35meg
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
echo "in_rms_na = $&in_rms_na"
echo "out_rms_uv = $&out_rms_uv"
* input-referred density for the datasheet, A/sqrt(Hz)
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
