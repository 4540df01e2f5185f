* dcloop_loop: loop gain of the offset loop, track and acquire, at 0, 5, 30 and 100 uA of DC
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p

vdd vdd 0 {vdd}
ven en 0 {vdd}

* The loop is split between the integrator (vc) and the injector's control
* input (vg), a gate; the injector reads vg against vr, C_int's other
* plate, so both sides of the break are read against vr.
* track: as the timer leaves it once settled
isett 0 nreft dc 20u
xreft nreft ireft 0 bench_mirror
xpdt pdt jt 0 photodiode cd={cd}
ipdt jt 0 dc 0
vtt vgt vct dc 0 ac 1
xdutt pdt vct vgt outpt outnt rxdt en ireft vdd 0 regainlift_dcopen
xloadst outpt outnt rxdt vdd 0 pin_loads

* acquire: the timer node and the mode net forced high, as early in a run
iseta 0 nrefa dc 20u
xrefa nrefa irefa 0 bench_mirror
xpda pda ja 0 photodiode cd={cd}
ipda ja 0 dc 0
vta vga vca dc 0 ac 1
xduta pda vca vga outpa outna rxda en irefa vdd 0 regainlift_dcopen
vforce xduta.xnodes.xloop.tm 0 {vdd}
vmode xduta.xnodes.acq 0 {vdd}
xloadsa outpa outna rxda vdd 0 pin_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vct vgt vca vga xdutt.xnodes.vr xduta.xnodes.vr
* files by ambient level: dark, amb5, amb30, amb100 (uA)
foreach level 0 5 30 100
  alter ipdt dc = $level * 1e-6
  alter ipda dc = $level * 1e-6
  set name = amb{$level}
  if $level eq 0
    set name = dark
  end
  ac dec 10 1 100meg
  let rt = v(xdutt.xnodes.vr)
  let ra = v(xduta.xnodes.vr)
  let tt_re = real(-(v(vct) - rt) / (v(vgt) - rt))
  let tt_im = imag(-(v(vct) - rt) / (v(vgt) - rt))
  let ta_re = real(-(v(vca) - ra) / (v(vga) - ra))
  let ta_im = imag(-(v(vca) - ra) / (v(vga) - ra))
  wrdata loop_track_{$name}.txt tt_re tt_im
  wrdata loop_acquire_{$name}.txt ta_re ta_im
end
.endc
.end
