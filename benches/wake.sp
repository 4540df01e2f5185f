* wake: en rises into 10 uA PRBS7 already present, rxd record for the time to error-free data
.param cd=2p ipk=10u
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.include $ROOT/benches/wake.inc

vdd vdd 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
xdut pd outp outn rxd en iref vdd 0 regainlift
xloads outp outn rxd vdd 0 pin_loads

* photocurrent: PRBS of amplitude ipk, at its mean before the first bit
gsig j 0 bits 0 {ipk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rxd
tran 0.1n 23.2u 0 1n
linearize
wrdata rxd.txt rxd
.endc
.end
