* frame_ripple: a 1 uA PRBS7 frame from the dark under 50 mV (peak to peak) of vdd ripple; rxd record
.param cd=2p ipk=1u idle=0 fripple=1meg
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.include $ROOT/benches/frame.inc

vdd vdd 0 dc {vdd} sin({vdd} 25m {fripple})
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
xdut pd outp outn rxd en iref vdd 0 regainlift
xloads outp outn rxd vdd 0 pin_loads

iidle j 0 dc {idle}
gsig j 0 bits 0 {ipk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rxd
tran 0.1n 8.3u 0 1n
linearize
wrdata rxd.txt rxd
.endc
.end
