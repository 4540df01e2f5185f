* ambient: transimpedance at 1 MHz and PRBS7 eye on top of a DC photocurrent
.param cd=2p idc=0
.include $ROOT/benches/frontend.inc
.include $ROOT/benches/prbs7.inc
iamb j 0 dc {idc} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
ac lin 1 1meg 1meg
let zt_ohm = mag(v(outp) - v(outn))
* the DC as simulated, beside its transimpedance
let idc = zt_ohm * 0 + @iamb[dc]
wrdata zt.txt zt_ohm idc
let zt_dbohm = db(zt_ohm)
echo "zt_dbohm = $&zt_dbohm"
tran 0.1n 5.2u 0 0.25n
linearize
let vdiff = v(outp) - v(outn)
wrdata prbs.txt vdiff
.endc
.end
