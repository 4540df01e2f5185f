* dcloop_loop: loop gain of the offset loop, track and acquire, at 0, 5, 30 and 100 uA of DC
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p

* Two copies of the receiver, each on a supply, reference and light of its
* own, so that each is solved alone while the other is switched off: the
* two together defeat the operating point where each alone converges.
* The loop is split between the integrator (vc) and the injector's control
* input (vg), a gate; the injector reads vg against vr, C_int's other
* plate, so both sides of the break are read against vr.

* track: the timer free, as it leaves itself once settled
vddt vddt 0 {vdd}
vambt ambt 0 dc 0
isett 0 nreft dc 20u
xreft nreft ireft 0 bench_mirror
xpdt pdt jt 0 photodiode cd={cd}
gpdt jt 0 ambt 0 1e-6
vtt vgt vct dc 0 ac 1
xdutt pdt vct vgt outpt outnt rxdt vddt ireft vddt 0 regainlift_dcopen
xloadst outpt outnt rxdt vddt 0 pin_loads

* acquire: the timer node and the mode net held at the copy's supply, as
* early in a run
vdda vdda 0 {vdd}
vamba amba 0 dc 0
iseta 0 nrefa dc 20u
xrefa nrefa irefa 0 bench_mirror
xpda pda ja 0 photodiode cd={cd}
gpda ja 0 amba 0 1e-6
vta vga vca dc 0 ac 1
xduta pda vca vga outpa outna rxda vdda irefa vdda 0 regainlift_dcopen
vforce xduta.xnodes.xloop.tm vdda dc 0
vmode xduta.xnodes.acq vdda dc 0
xloadsa outpa outna rxda vdda 0 pin_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vct vgt vca vga xdutt.xnodes.vr xduta.xnodes.vr
* Each copy's operating point is found with the other copy off (supply,
* reference and light at 0). The track copy's converges by Newton and gmin
* stepping; the acquire copy's falls to ngspice's transient op, here 60 us
* from power-up (its default 10 us stopped with C_int still slewing, loop
* gain at 1 Hz below one), in which the held acquisition settles C_int.
optran 1 1 1 50n 60u 0
let vsup = @vddt[dc]
let iref = @isett[dc]
* files by ambient level: dark, amb5, amb30, amb100 (uA)
foreach level 0 5 30 100
  set name = amb{$level}
  if $level eq 0
    set name = dark
  end
  alter vdda dc = 0
  alter iseta dc = 0
  alter vamba dc = 0
  alter vddt dc = vsup
  alter isett dc = iref
  alter vambt dc = $level
  op
  ac dec 10 1 100meg
  let rt = v(xdutt.xnodes.vr)
  let tt_re = real(-(v(vct) - rt) / (v(vgt) - rt))
  let tt_im = imag(-(v(vct) - rt) / (v(vgt) - rt))
  wrdata loop_track_{$name}.txt tt_re tt_im
  alter vddt dc = 0
  alter isett dc = 0
  alter vambt dc = 0
  alter vdda dc = vsup
  alter iseta dc = iref
  alter vamba dc = $level
  op
  ac dec 10 1 100meg
  let ra = v(xduta.xnodes.vr)
  let ta_re = real(-(v(vca) - ra) / (v(vga) - ra))
  let ta_im = imag(-(v(vca) - ra) / (v(vga) - ra))
  wrdata loop_acquire_{$name}.txt ta_re ta_im
end
.endc
.end
