* psrr: differential and common-mode output per volt on the supply, 1 and 10 MHz, dark
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p

* en is driven high from the same supply, so it carries the supply's ripple too
vdd vdd 0 dc {vdd} ac 1
ren vdd en 100
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
ipd j 0 dc 0
xdut pd outp outn rxd en iref vdd 0 regainlift
xloads outp outn rxd vdd 0 pin_loads

.control
set num_threads=1
save outp outn
ac dec 40 100k 100meg
let diff_db = db(v(outp) - v(outn))
let cm_db = db((v(outp) + v(outn)) / 2)
meas ac diff_1mhz_db find diff_db at=1e6
meas ac diff_10mhz_db find diff_db at=1e7
meas ac cm_1mhz_db find cm_db at=1e6
meas ac cm_10mhz_db find cm_db at=1e7
* curves for the datasheet, dB of V/V
set wr_singlescale
set wr_vecnames
wrdata psrr.txt diff_db cm_db
.endc
.end
