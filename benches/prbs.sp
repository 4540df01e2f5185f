* prbs: 2^7-1 PRBS at 50 Mb/s through the photodiode, differential output record
.param cd=2p
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/prbs7.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.1n 5.2u 0 0.5n
linearize
let vdiff = v(outp) - v(outn)
wrdata prbs.txt vdiff
.endc
.end
