* supply: current from VDD, settled transient, dark
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p

vdd vdd 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror

xpd pd j 0 photodiode cd={cd}
ipd j 0 dc 0
xdut pd outp outn iref vdd 0 regainlift
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save vdd#branch
tran 10n 5u
meas tran idd avg i(vdd) from=4u to=5u
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
