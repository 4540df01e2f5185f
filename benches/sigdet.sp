* sigdet: PRBS7 whose amplitude ramps up and down, then steps on; rxd record for the detector levels
* The operating point is the loop settled in the dark, the port's idle.
.param cd=2p ipk=0.6u
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.include $ROOT/benches/sigdet_ramp.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
xdut pd outp outn rxd en iref vdd 0 regainlift
xloads outp outn rxd vdd 0 pin_loads

* PRBS of amplitude ipk*envelope whose mean stays at ipk*prbs_mean, so the
* loop never has to follow the ramp
bsig j 0 i = {ipk} * (v(envelope) * (v(bits) - {prbs_mean}) + {prbs_mean})
* the amplitude in uA, for the measurement
bamplitude amplitude 0 v = {ipk} * 1e6 * v(envelope)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rxd amplitude xdut.xopen.xnodes.det
tran 0.2n 23.6u 0 1n
linearize
let det = v(xdut.xopen.xnodes.det)
wrdata sigdet.txt rxd amplitude det
.endc
.end
