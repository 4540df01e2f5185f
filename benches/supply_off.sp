* supply_off: current from VDD with en low, dark and at 100 uA of ambient photocurrent
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p

* Receivers 0 and 1: en falls 2 us into the run, through a 100 ohm pin
* driver with a 2 ns edge, after operation from the operating point.
* Receivers 2 and 3: en held low from power-up, the supply and the
* reference ramping from 0 in 1 us, so that no node starts from an
* operating point solved with en high. The reference keeps sinking from
* iref throughout.

* en falling, dark
vdd0 vdd0 0 {vdd}
ven0 end0 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
ren0 end0 en0 100
iset0 0 nref0 dc 20u
xref0 nref0 iref0 0 bench_mirror
xpd0 pd0 j0 0 photodiode cd={cd}
ipd0 j0 0 dc 0
xdut0 pd0 outp0 outn0 rxd0 en0 iref0 vdd0 0 regainlift
xloads0 outp0 outn0 rxd0 vdd0 0 pin_loads

* en falling, 100 uA of ambient photocurrent
vdd1 vdd1 0 {vdd}
ven1 end1 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
ren1 end1 en1 100
iset1 0 nref1 dc 20u
xref1 nref1 iref1 0 bench_mirror
xpd1 pd1 j1 0 photodiode cd={cd}
ipd1 j1 0 dc 100u
xdut1 pd1 outp1 outn1 rxd1 en1 iref1 vdd1 0 regainlift
xloads1 outp1 outn1 rxd1 vdd1 0 pin_loads

* en low from power-up, dark
vdd2 vdd2 0 dc {vdd} pwl(0 0 1u {vdd})
ven2 end2 0 dc 0
ren2 end2 en2 100
iset2 0 nref2 dc 20u pwl(0 0 1u 20u)
xref2 nref2 iref2 0 bench_mirror
xpd2 pd2 j2 0 photodiode cd={cd}
ipd2 j2 0 dc 0
xdut2 pd2 outp2 outn2 rxd2 en2 iref2 vdd2 0 regainlift
xloads2 outp2 outn2 rxd2 vdd2 0 pin_loads

* en low from power-up, 100 uA of ambient photocurrent from the start
vdd3 vdd3 0 dc {vdd} pwl(0 0 1u {vdd})
ven3 end3 0 dc 0
ren3 end3 en3 100
iset3 0 nref3 dc 20u pwl(0 0 1u 20u)
xref3 nref3 iref3 0 bench_mirror
xpd3 pd3 j3 0 photodiode cd={cd}
ipd3 j3 0 dc 100u
xdut3 pd3 outp3 outn3 rxd3 en3 iref3 vdd3 0 regainlift
xloads3 outp3 outn3 rxd3 vdd3 0 pin_loads

.control
set num_threads=1
save vdd0#branch vdd1#branch vdd2#branch vdd3#branch pd1 iref0
tran 10n 60u 0 100n
* each window's mean: the last one is the figure, the one before shows that it has settled
meas tran idark_a avg i(vdd0) from=40u to=50u
meas tran idark_b avg i(vdd0) from=50u to=60u
meas tran ilit_a avg i(vdd1) from=40u to=50u
meas tran ilit_b avg i(vdd1) from=50u to=60u
meas tran ipu_a avg i(vdd2) from=40u to=50u
meas tran ipu_b avg i(vdd2) from=50u to=60u
meas tran ipu_lit_a avg i(vdd3) from=40u to=50u
meas tran ipu_lit_b avg i(vdd3) from=50u to=60u
meas tran pd_lit avg v(pd1) from=50u to=60u
meas tran iref_pin avg v(iref0) from=50u to=60u
let idd_off_ua = -idark_b * 1e6
let idd_off_lit_ua = -ilit_b * 1e6
let idd_off_powerup_ua = -ipu_b * 1e6
let idd_off_powerup_lit_ua = -ipu_lit_b * 1e6
let drift_off_na = (idark_a - idark_b) * 1e9
let drift_off_lit_na = (ilit_a - ilit_b) * 1e9
let drift_off_powerup_na = (ipu_a - ipu_b) * 1e9
let drift_off_powerup_lit_na = (ipu_lit_a - ipu_lit_b) * 1e9
let pd_off_lit_mv = pd_lit * 1e3
let iref_off_mv = iref_pin * 1e3
echo "idd_off_ua = $&idd_off_ua"
echo "idd_off_lit_ua = $&idd_off_lit_ua"
echo "idd_off_powerup_ua = $&idd_off_powerup_ua"
echo "idd_off_powerup_lit_ua = $&idd_off_powerup_lit_ua"
echo "drift_off_na = $&drift_off_na"
echo "drift_off_lit_na = $&drift_off_lit_na"
echo "drift_off_powerup_na = $&drift_off_powerup_na"
echo "drift_off_powerup_lit_na = $&drift_off_powerup_lit_na"
echo "pd_off_lit_mv = $&pd_off_lit_mv"
echo "iref_off_mv = $&iref_off_mv"
.endc
.end
