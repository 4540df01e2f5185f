* acquire_offset: outp - outn at the operating point with the offset loop held in acquisition, dark
* The timer node and the mode net are forced high, as early in a run; the
* operating point is then where acquisition settles, which must be the
* track loop's null as well.
.param cd=2p
.include $ROOT/benches/frontend.inc
ipd j 0 dc 0
vforce xdut.xopen.xnodes.xloop.tm 0 {vdd}
vmode xdut.xopen.xnodes.acq 0 {vdd}

.control
set num_threads=1
save outp outn
op
let vout_mv = (v(outp) - v(outn)) * 1e3
echo "vout_mv = $&vout_mv"
.endc
.end
