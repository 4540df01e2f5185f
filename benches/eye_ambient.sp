* eye_ambient: 2^7-1 PRBS at 50 Mb/s, 10 uA on 100 uA of ambient light, from the settled loop
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/cells/regainlift.spice
.include $ROOT/benches/prbs7_ambient.inc
.param cd=2p

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
xdut pd outp outn rxd en iref vdd 0 regainlift
cloadp outp 0 0.49p
cloadn outn 0 0.49p
crxd rxd 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.1n 5.2u 0 0.1n
linearize
let vdiff = v(outp) - v(outn)
wrdata eye_ambient.txt vdiff
.endc
.end
