* buffer_ac: gain and -3 dB bandwidth of the output follower into 0.5 pF
* The buffer under test (xdut) is driven from pa_p of the post-amplifier
* cell, so that its input sits at the post-amplifier's output common mode
* at each corner (0.27 V at tt, 0.22 V at slow, 0.29 V at fast, .op of the
* receiver) and sees the post-amplifier's 1.6 kohm loads. Both followers
* hang on the post-amplifier as in the receiver, each into 0.5 pF: the la's
* input (0.39 to 0.45 pF), its wire and the pin load (benches/loads.inc).
* vb_pa comes from the project's bias bank fed by the bench reference
* mirror; only the 20 uA reference and the drive are ideal sources.
.include $ROOT/benches/reference.inc
.include $ROOT/cells/bias.spice
.include $ROOT/cells/postamp.spice
.include $ROOT/cells/buffer.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xbias iref en vb_ib vc_ib vcn vb_pa vbn vdd 0 bias

* the post-amplifier's inputs at the TIA outputs' level (0.46 to 0.56 V
* over the corners), driven differentially
vip inp 0 dc 0.5 ac 0.5
vin inn 0 dc 0.5 ac -0.5
xpa inp inn pa_p pa_n vb_pa vdd 0 postamp

xdut pa_p outp vb_pa vdd 0 buffer
xbufn pa_n outn vb_pa vdd 0 buffer
cl_p outp 0 0.5p
cl_n outn 0 0.5p

.control
set num_threads=1
save pa_p outp
op
let in_cm_v = v(pa_p)
let out_v = v(outp)
print in_cm_v out_v
ac dec 40 100k 10g
let h = v(outp) / v(pa_p)
let hmag = mag(h)
meas ac gain find hmag at=1meg
let lim = gain / sqrt(2)
meas ac bw when hmag=lim fall=1
let bw_mhz = bw / 1e6
print bw_mhz
.endc
.end
