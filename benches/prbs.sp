* prbs: 2^7-1 PRBS at 50 Mb/s through the photodiode, differential output record
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p

vdd vdd 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror

xpd pd j 0 photodiode cd={cd}
.include $ROOT/benches/prbs7.inc
xdut pd outp outn iref vdd 0 regainlift
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.1n 5.2u 0 0.1n
linearize
let vdiff = v(outp) - v(outn)
wrdata prbs.txt vdiff
.endc
.end
