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
* Newton fails in about half the samples at fast, and ngspice then falls
* back on a transient op: 60 us of it from power-up, with the acquisition
* held, so that C_int settles (its default 10 us ended with one sample 15 mV
* off the null)
optran 1 1 1 50n 60u 0
op
let vout_mv = (v(outp) - v(outn)) * 1e3
echo "vout_mv = $&vout_mv"
.endc
.end
