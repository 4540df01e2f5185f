* overload: 1 mA burst of 1 us through the photodiode, then PRBS7 at 50 Mb/s
.param cd=2p
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/overload.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.1n 3.7u 0 0.5n
linearize
let vdiff = v(outp) - v(outn)
wrdata overload.txt vdiff
.endc
.end
