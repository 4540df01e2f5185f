* model eye: a photocurrent record through the photodiode into the Verilog-A model
.include $ROOT/benches/photodiode.inc
.include $CARD
xpd pd j 0 photodiode cd=2p
nfe pd outp outn regainlift_fit
iamb j 0 dc $IDC

* The record comes from a file, in amperes as volts on photo: a PWL source of
* 2^15-1 bits scans its whole table at every time step.
aphoto %vd([photo 0]) photocurrent
.model photocurrent filesource (file="photocurrent.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
gpd j 0 photo 0 1

.control
pre_osdi $ROOT/build/model/regainlift.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.1n $STOP 0 0.1n
linearize
let vdiff = v(outp) - v(outn)
wrdata eye.txt vdiff
.endc
.end
