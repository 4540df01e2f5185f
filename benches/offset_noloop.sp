* offset_noloop: TIA output, main minus dummy, with the offset loop left out, settled transient, dark
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.param cd=2p

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror

* the front end's leaves wired as in regainlift_nodes, without the la and the
* offset loop; the buffers drive the whole 0.5 pF
xpd pd j 0 photodiode cd={cd}
ipd j 0 dc 0
xhdr en pd vdd vdd_tia 0 header
xbias iref en vb_ib vc_ib vcn vb_pa vbn vdd 0 bias
xtia pd pd out_m in_d in_d out_d vb_ib vc_ib vcn vdd_tia 0 tia_pair
xpa out_m out_d pa_p pa_n vb_pa vdd 0 postamp
xbufp pa_p outp vb_pa vdd 0 buffer
xbufn pa_n outn vb_pa vdd 0 buffer
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save out_m out_d
tran 10n 1u
let tia_diff = v(out_m) - v(out_d)
meas tran vos avg tia_diff from=0.5u to=1u
let vos_mv = vos * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
