* ramp: 1 ms supply ramp with en and the reference following it, 10 uA PRBS7 from
* 10 us before its end; rxd record for the time to error-free data after the end
.param cd=2p ipk=10u
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.include $ROOT/benches/ramp.inc

vdd vdd 0 pwl(0 0 1m {vdd})
iset 0 nref pwl(0 0 1m 20u)
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
xdut pd outp outn rxd vdd iref vdd 0 regainlift
xloads outp outn rxd vdd 0 pin_loads

* photocurrent: PRBS of amplitude ipk, at its mean until the first bit
gsig j 0 bits 0 {ipk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rxd
* the record starts where the data does
tran 0.1n 1.0235m 0.9899m 50n
linearize
wrdata rxd.txt rxd
.endc
.end
