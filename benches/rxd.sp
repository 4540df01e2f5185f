* rxd: PRBS7 at 50 Mb/s through the photodiode, rxd record for the bit and edge errors
.param cd=2p ipk=10u idc=0 tmax=0.5n
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.include $ROOT/benches/data.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
xdut pd outp outn rxd en iref vdd 0 regainlift
xloads outp outn rxd vdd 0 pin_loads

* photocurrent: PRBS of amplitude ipk on idc
* At t = 0 the record sits at the PRBS mean, so .op starts the loop settled.
gsig j 0 bits 0 {ipk}
idc j 0 dc {idc}

* the transient's maximum step, held as a source's value so that a row can
* set it: 0.5 ns for the bit errors, 0.25 ns for the edge error, which moves
* with the step (doc/failures.md)
vtmax ntmax 0 dc {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = @vtmax[dc]
set tmax = "$&step"
save rxd
tran 0.1n 5.75u 0 $tmax
linearize
wrdata rxd.txt rxd
.endc
.end
