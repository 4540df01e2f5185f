* openloop_pair: open-loop gain A0 of the main TIA, the pair alone at 100 kHz
* The pair is biased by the project's bias bank from the bench reference
* mirror, as in the product, and loaded by the post-amplifier cell; only the
* 20 uA reference is an ideal source.
.include $ROOT/benches/reference.inc
.include $ROOT/cells/bias.spice
.include $ROOT/cells/postamp.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xbias iref en vb_ib vc_ib vcn vb_pa vbn vdd 0 bias

* the pair: main loop closed for DC through lbreak, open for ac; the drive
* comes in through cdrive; the dummy closed on itself
lbreak fb_m in_m 1k
cdrive in_m drive 1
vdrive drive 0 dc 0 ac 1
xdut in_m fb_m out_m in_d in_d out_d vb_ib vc_ib vcn vdd 0 tia_pair
xpa out_m out_d pa_p pa_n vb_pa vdd 0 postamp

.control
set num_threads=1
save in_m out_m out_d
ac dec 20 10k 1g
let gain = -v(out_m) / v(in_m)
let gre = real(gain)
let gdb = db(gain)
meas ac a0 find gre at=100k
meas ac a0_db find gdb at=100k
.endc
.end
