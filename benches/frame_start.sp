* frame_start: a PRBS7 frame whose light sits at the idle level until its first bit; rxd record
* The operating point is the loop settled on the idle light, as a port
* waits between frames; the frame's "0" level is the idle level.
.param cd=2p ipk=10u idle=0
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/frame.inc

* photocurrent: the idle light, and the frame of amplitude ipk on it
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
