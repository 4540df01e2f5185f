* openloop: open-loop gain A0 of the main TIA core at 100 kHz
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror

* loop closed for DC through lbreak, open for ac; the drive comes in through cdrive
xpd in_m j 0 photodiode cd={cd}
ipd j 0 dc 0
lbreak fb_m in_m 1k
cdrive in_m drive 1
vdrive drive 0 dc 0 ac 1
xdut in_m fb_m in_d in_d outp outn rxd en iref vdd 0 regainlift_open
xloads outp outn rxd vdd 0 pin_loads

.control
set num_threads=1
save in_m xdut.out_m
ac dec 20 10k 1g
let gain = -v(xdut.out_m) / v(in_m)
let gre = real(gain)
let gdb = db(gain)
meas ac a0 find gre at=100k
meas ac a0_db find gdb at=100k
.endc
.end
