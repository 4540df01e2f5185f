* dcloop_loop: loop gain of the offset-cancellation loop, track and acquire, dark and at 100 uA
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p

vdd vdd 0 {vdd}
ven en 0 {vdd}

* The loop is split between the integrator (vc) and the injectors' gates
* (vg), which draw no current, so the voltage ratio across the series
* source is the whole loop gain.
* track: as the timer leaves it once settled
isett 0 nreft dc 20u
xreft nreft ireft 0 bench_mirror
xpdt pdt jt 0 photodiode cd={cd}
ipdt jt 0 dc 0
vtt vgt vct dc 0 ac 1
xdutt pdt vct vgt outpt outnt rxdt en ireft vdd 0 regainlift_dcopen
xloadst outpt outnt rxdt vdd 0 pin_loads

* acquire: the timer node and the mode node forced high, as early in a run
iseta 0 nrefa dc 20u
xrefa nrefa irefa 0 bench_mirror
xpda pda ja 0 photodiode cd={cd}
ipda ja 0 dc 0
vta vga vca dc 0 ac 1
xduta pda vca vga outpa outna rxda en irefa vdd 0 regainlift_dcopen
vforce xduta.xnodes.xloop.tm 0 {vdd}
vmode xduta.xnodes.xloop.acq 0 {vdd}
xloadsa outpa outna rxda vdd 0 pin_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vct vgt vca vga

ac dec 20 1 1g
let tt_re = real(-v(vct) / v(vgt))
let tt_im = imag(-v(vct) / v(vgt))
let ta_re = real(-v(vca) / v(vga))
let ta_im = imag(-v(vca) / v(vga))
wrdata loop_track_dark.txt tt_re tt_im
wrdata loop_acquire_dark.txt ta_re ta_im

alter ipdt dc = 100u
alter ipda dc = 100u
ac dec 20 1 1g
let tt_re = real(-v(vct) / v(vgt))
let tt_im = imag(-v(vct) / v(vgt))
let ta_re = real(-v(vca) / v(vga))
let ta_im = imag(-v(vca) / v(vga))
wrdata loop_track_100u.txt tt_re tt_im
wrdata loop_acquire_100u.txt ta_re ta_im
.endc
.end
