* model transimpedance at 1 MHz on a DC photocurrent
.include $ROOT/benches/photodiode.inc
.include $CARD
xpd pd j 0 photodiode cd=2p
nfe pd outp outn regainlift_fit
iamb j 0 dc $IDC ac 1

.control
pre_osdi $ROOT/build/model/regainlift.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let zt_ohm = mag(v(outp) - v(outn))
* the DC as simulated, beside its transimpedance
let idc = zt_ohm * 0 + @iamb[dc]
wrdata zt.txt zt_ohm idc
.endc
.end
