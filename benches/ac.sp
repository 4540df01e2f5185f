* ac: differential transimpedance and -3 dB bandwidth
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
save outp outn
ac dec 40 10k 2g
let zt = db(v(outp) - v(outn))
let ztre = real(v(outp) - v(outn))
meas ac zt_dbohm find zt at=1e6
meas ac zt_sign find ztre at=1e6
let lim = zt_dbohm - 3
meas ac bw when zt=lim fall=1
meas ac peak_db max zt
let bw_mhz = bw / 1e6
let peaking_db = peak_db - zt_dbohm
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
