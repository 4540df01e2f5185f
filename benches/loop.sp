* loop: loop gain of the main and the dummy TIA by Tian's two injections
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror

* each probe: series source from the R_F end (fb) to the gate (in), current into fb
* The sweeps start at 1 MHz: below it the offset loop, which crosses at
* 10 to 15 kHz in track with its injector's low-pass near 150 kHz, adds its
* own turn to what the probe reads, far below the TIA's crossing.
xpd in_m j 0 photodiode cd={cd}
ipd j 0 dc 0
vtm in_m fb_m dc 0 ac 0
itm 0 fb_m dc 0 ac 0
vtd in_d fb_d dc 0 ac 0
itd 0 fb_d dc 0 ac 0
xdut in_m fb_m in_d fb_d outp outn rxd en iref vdd 0 regainlift_open
xloads outp outn rxd vdd 0 pin_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save in_m fb_m in_d fb_d vtm#branch vtd#branch

alter @vtm[acmag] = 1
ac dec 40 1meg 5g
let tv = -v(fb_m) / v(in_m)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_main_v.txt tv_re tv_im

alter @vtm[acmag] = 0
alter @itm[acmag] = 1
ac dec 40 1meg 5g
let iright = -i(vtm)
let ti = (1 - iright) / iright
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_main_i.txt ti_re ti_im

alter @itm[acmag] = 0
alter @vtd[acmag] = 1
ac dec 40 1meg 5g
let tv = -v(fb_d) / v(in_d)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_dummy_v.txt tv_re tv_im

alter @vtd[acmag] = 0
alter @itd[acmag] = 1
ac dec 40 1meg 5g
let iright = -i(vtd)
let ti = (1 - iright) / iright
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_dummy_i.txt ti_re ti_im
.endc
.end
