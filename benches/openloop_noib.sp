* openloop_noib: open-loop gain A0 of the main TIA core with the I_b sources off
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.param cd=2p

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror

* the front end's leaves wired by hand, as in regainlift_nodes, but with the
* TIAs' vb_ib on their supply; the la and the offset loop are left out
xpd in_m j 0 photodiode cd={cd}
ipd j 0 dc 0
lbreak fb_m in_m 1k
cdrive in_m drive 1
vdrive drive 0 dc 0 ac 1
xhdr en in_m vdd vdd_tia 0 header
xtia in_m fb_m out_m in_d in_d out_d vdd_tia vc_ib vcn vdd_tia 0 tia_pair
xbias iref en vb_ib vc_ib vcn vb_pa vbn vdd 0 bias
xpa out_m out_d pa_p pa_n vb_pa vdd 0 postamp
xbufp pa_p outp vb_pa vdd 0 buffer
xbufn pa_n outn vb_pa vdd 0 buffer
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save in_m out_m
ac dec 20 10k 1g
let gain = -v(out_m) / v(in_m)
let gre = real(gain)
meas ac a0 find gre at=100k
op
let vout_m = v(out_m)
echo "out_m_v = $&vout_m"
.endc
.end
