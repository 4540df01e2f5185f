* burst: a 1 mA, 1 us burst of light on 10 uA PRBS7, rxd record for the time from the burst's end to error-free data
.param cd=2p ipk=10u
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.include $ROOT/benches/burst.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
xdut pd outp outn rxd en iref vdd 0 regainlift
xloads outp outn rxd vdd 0 pin_loads

* photocurrent: PRBS of amplitude ipk, at its mean before the first bit, so
* that .op starts the loop settled; the burst is in burst.inc
gsig j 0 bits 0 {ipk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rxd
tran 0.1n 14.25u 0 1n
linearize
wrdata rxd.txt rxd
.endc
.end
