* offset: TIA output, main minus dummy, settled transient, dark
.param cd=2p
.include $ROOT/benches/frontend.inc
ipd j 0 dc 0

.control
set num_threads=1
save xdut.xopen.out_m xdut.xopen.out_d outp outn
tran 10n 1u
let tia_diff = v(xdut.xopen.out_m) - v(xdut.xopen.out_d)
let out_diff = v(outp) - v(outn)
meas tran vos avg tia_diff from=0.5u to=1u
meas tran vout avg out_diff from=0.5u to=1u
let vos_mv = vos * 1e3
let vout_mv = vout * 1e3
echo "vos_mv = $&vos_mv"
echo "vout_mv = $&vout_mv"
.endc
.end
