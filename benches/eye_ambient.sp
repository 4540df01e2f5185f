* eye_ambient: 2^7-1 PRBS at 50 Mb/s, 0/10 uA on idc (100 uA) of ambient light, differential output record
.param cd=2p idc=100u
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/prbs7.inc
iamb j 0 dc {idc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.25n 5.2u 0 0.5n
linearize
let vdiff = v(outp) - v(outn)
wrdata prbs.txt vdiff
.endc
.end
