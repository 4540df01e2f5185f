* ambient_step: PRBS7 at 10 uA, then ambient light from 0 to 100 uA over 1 us; rxd record
.param cd=2p
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/ambient_step.inc
* data photocurrent, 10 uA per volt of the bit source
gpd j 0 bits 0 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rxd
tran 1n 28.2u 0 1n
wrdata rxd.txt rxd
.endc
.end
