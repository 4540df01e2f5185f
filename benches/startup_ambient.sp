* startup_ambient: settling after a 1 us supply ramp with 100 uA of ambient light already on the diode
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p idc=100u
* as in the startup bench
.option method=gear

* en tied to the supply, the reference rising with it; the light is on
* from the start, so the loop must null it as the receiver comes up
vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
iset 0 nref dc 20u pwl(0 0 1u 20u)
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
iamb j 0 dc {idc}
xdut pd outp outn rxd vsup iref vsup 0 regainlift
xloads outp outn rxd vsup 0 pin_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
op
let final_p = v(outp)
let final_n = v(outn)
wrdata startup_ambient_op.txt final_p final_n
* 110 us after the ramp: the record must reach past the row's 100 us
tran 10n 111u 0 50n
linearize
let outp_a = v(outp)
let outn_a = v(outn)
wrdata startup_ambient_a.txt outp_a outn_a
.endc
.end
