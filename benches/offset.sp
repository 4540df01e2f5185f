* offset: TIA output, main minus dummy, and outp - outn, at the settled operating point, dark
* The operating point is the loop's settled state: the integrator node vc
* carries no current there, so the loop has nulled its sense input.
.param cd=2p
.include $ROOT/benches/frontend.inc
ipd j 0 dc 0

.control
set num_threads=1
save xdut.xopen.out_m xdut.xopen.out_d outp outn
op
let vos_mv = (v(xdut.xopen.out_m) - v(xdut.xopen.out_d)) * 1e3
let vout_mv = (v(outp) - v(outn)) * 1e3
echo "vos_mv = $&vos_mv"
echo "vout_mv = $&vout_mv"
.endc
.end
