* postamp_ac: differential gain and -3 dB bandwidth of the post-amplifier
* The cell is biased by the project's bias bank from the bench reference
* mirror, as in the product; its inputs sit at the DC of the TIA pair's two
* outputs (both loops closed, as in the dark) and carry +-0.5 V of ac; its
* outputs carry the two buffer cells and the receiver's 10 fF wire
* estimates, and the buffers the 0.5 pF that the datasheet specifies at
* outp and outn (the la's input included). Only the 20 uA reference and
* the drive are ideal sources.
.include $ROOT/benches/reference.inc
.include $ROOT/cells/bias.spice
.include $ROOT/cells/tia_pair.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/postamp.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xbias iref en vb_ib vc_ib vcn vb_pa vbn vdd 0 bias

* the TIA pair, both loops closed: its outputs set the inputs' DC
xtia in_m in_m out_m in_d in_d out_d vb_ib vc_ib vcn vdd 0 tia_pair

* drive: each input at its TIA output's DC, +-0.5 V ac in opposite phase
einp inp_dc 0 out_m 0 1
vinp inp inp_dc dc 0 ac 0.5
einn inn_dc 0 out_d 0 1
vinn inn inn_dc dc 0 ac 0.5 180

xdut inp inn pa_p pa_n vb_pa vdd 0 postamp

* loads as in the receiver (cells/regainlift.spice)
cw_pa_p pa_p 0 10f
cw_pa_n pa_n 0 10f
xbufp pa_p outp vb_pa vdd 0 buffer
xbufn pa_n outn vb_pa vdd 0 buffer
cl_outp outp 0 0.5p
cl_outn outn 0 0.5p

.control
set num_threads=1
save inp inn pa_p pa_n
ac dec 50 1meg 20g
let gd = mag((v(pa_p) - v(pa_n)) / (v(inp) - v(inn)))
meas ac gain find gd at=1meg
let g3db = gain / sqrt(2)
meas ac f3_hz when gd=g3db fall=1
let bw_mhz = f3_hz / 1e6
print bw_mhz
.endc
.end
