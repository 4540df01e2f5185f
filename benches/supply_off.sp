* supply_off: current from VDD with en low, dark and at 100 uA of ambient photocurrent
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p

* en falls 2 us into the run, through a 100 ohm pin driver with a 2 ns edge.
* The reference keeps sinking from iref throughout.

* dark
vdd0 vdd0 0 {vdd}
ven0 end0 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
ren0 end0 en0 100
iset0 0 nref0 dc 20u
xref0 nref0 iref0 0 bench_mirror
xpd0 pd0 j0 0 photodiode cd={cd}
ipd0 j0 0 dc 0
xdut0 pd0 outp0 outn0 rxd0 en0 iref0 vdd0 0 regainlift
xloads0 outp0 outn0 rxd0 vdd0 0 pin_loads

* 100 uA of ambient photocurrent
vdd1 vdd1 0 {vdd}
ven1 end1 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
ren1 end1 en1 100
iset1 0 nref1 dc 20u
xref1 nref1 iref1 0 bench_mirror
xpd1 pd1 j1 0 photodiode cd={cd}
ipd1 j1 0 dc 100u
xdut1 pd1 outp1 outn1 rxd1 en1 iref1 vdd1 0 regainlift
xloads1 outp1 outn1 rxd1 vdd1 0 pin_loads

.control
set num_threads=1
save vdd0#branch vdd1#branch pd1 iref0
tran 10n 60u 0 100n
* each window's mean: the last one is the figure, the one before shows that it has settled
meas tran idark_a avg i(vdd0) from=40u to=50u
meas tran idark_b avg i(vdd0) from=50u to=60u
meas tran ilit_a avg i(vdd1) from=40u to=50u
meas tran ilit_b avg i(vdd1) from=50u to=60u
meas tran pd_lit avg v(pd1) from=50u to=60u
meas tran iref_pin avg v(iref0) from=50u to=60u
let idd_off_ua = -idark_b * 1e6
let idd_off_lit_ua = -ilit_b * 1e6
let drift_off_na = (idark_a - idark_b) * 1e9
let drift_off_lit_na = (ilit_a - ilit_b) * 1e9
let pd_off_lit_mv = pd_lit * 1e3
let iref_off_mv = iref_pin * 1e3
echo "idd_off_ua = $&idd_off_ua"
echo "idd_off_lit_ua = $&idd_off_lit_ua"
echo "drift_off_na = $&drift_off_na"
echo "drift_off_lit_na = $&drift_off_lit_na"
echo "pd_off_lit_mv = $&pd_off_lit_mv"
echo "iref_off_mv = $&iref_off_mv"
.endc
.end
