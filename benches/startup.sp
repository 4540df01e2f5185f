* startup: settling after the supply ramp, four orders of supply and reference
* en is tied to each copy's supply, so the receiver wakes as it is powered.
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p
* Gear integration: with the trapezoidal rule this deck of five receivers
* made a 60 ns runt on the loop's timer (done) in case d at tt, with the TIA
* pair extracted, and a 22 mV kick on both outputs; case d alone under the
* trapezoidal rule, and the whole deck under gear, show a clean edge
* (doc/failures.md)
.option method=gear

* settled copy: its operating point gives the final values
vdd0 vdd0 0 {vdd}
iset0 0 nref0 dc 20u
xref0 nref0 iref0 0 bench_mirror
xpd0 pd0 j0 0 photodiode cd={cd}
xdut0 pd0 outp0 outn0 rxd0 vdd0 iref0 vdd0 0 regainlift
xloads0 outp0 outn0 rxd0 vdd0 0 pin_loads

* case a: 1 us ramp, reference with the supply
vdda vdda 0 pwl(0 0 1u {vdd})
iseta 0 nrefa pwl(0 0 1u 20u)
xrefa nrefa irefa 0 bench_mirror
xpda pda ja 0 photodiode cd={cd}
xduta pda outpa outna rxda vdda irefa vdda 0 regainlift
xloadsa outpa outna rxda vdda 0 pin_loads

* case b: 100 us ramp, reference with the supply
vddb vddb 0 pwl(0 0 100u {vdd})
isetb 0 nrefb pwl(0 0 100u 20u)
xrefb nrefb irefb 0 bench_mirror
xpdb pdb jb 0 photodiode cd={cd}
xdutb pdb outpb outnb rxdb vddb irefb vddb 0 regainlift
xloadsb outpb outnb rxdb vddb 0 pin_loads

* case c: 1 us ramp, reference 5 us after the ramp's end
vddc vddc 0 pwl(0 0 1u {vdd})
isetc 0 nrefc pwl(0 0 6u 0 6.1u 20u)
xrefc nrefc irefc 0 bench_mirror
xpdc pdc jc 0 photodiode cd={cd}
xdutc pdc outpc outnc rxdc vddc irefc vddc 0 regainlift
xloadsc outpc outnc rxdc vddc 0 pin_loads

* case d: 100 us ramp, reference 5 us after the ramp's end
vddd vddd 0 pwl(0 0 100u {vdd})
isetd 0 nrefd pwl(0 0 105u 0 105.1u 20u)
xrefd nrefd irefd 0 bench_mirror
xpdd pdd jd 0 photodiode cd={cd}
xdutd pdd outpd outnd rxdd vddd irefd vddd 0 regainlift
xloadsd outpd outnd rxdd vddd 0 pin_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp0 outn0 outpa outna outpb outnb outpc outnc outpd outnd
op
let final_p = v(outp0)
let final_n = v(outn0)
wrdata startup_op.txt final_p final_n
tran 10n 130u 0 50n
linearize
let outp_a = v(outpa)
let outn_a = v(outna)
let outp_b = v(outpb)
let outn_b = v(outnb)
let outp_c = v(outpc)
let outn_c = v(outnc)
let outp_d = v(outpd)
let outn_d = v(outnd)
wrdata startup.txt outp_a outn_a outp_b outn_b outp_c outn_c outp_d outn_d
.endc
.end
