* startup: settling after the supply ramp, four orders of supply and reference
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p

* settled copy: its operating point gives the final values
vdd0 vdd0 0 {vdd}
iset0 0 nref0 dc 20u
xref0 nref0 iref0 0 bench_mirror
xpd0 pd0 j0 0 photodiode cd={cd}
xdut0 pd0 outp0 outn0 iref0 vdd0 0 regainlift
cp0 outp0 0 0.5p
cn0 outn0 0 0.5p

* case a: 1 us ramp, reference with the supply
vdda vdda 0 pwl(0 0 1u {vdd})
iseta 0 nrefa pwl(0 0 1u 20u)
xrefa nrefa irefa 0 bench_mirror
xpda pda ja 0 photodiode cd={cd}
xduta pda outpa outna irefa vdda 0 regainlift
cpa outpa 0 0.5p
cna outna 0 0.5p

* case b: 100 us ramp, reference with the supply
vddb vddb 0 pwl(0 0 100u {vdd})
isetb 0 nrefb pwl(0 0 100u 20u)
xrefb nrefb irefb 0 bench_mirror
xpdb pdb jb 0 photodiode cd={cd}
xdutb pdb outpb outnb irefb vddb 0 regainlift
cpb outpb 0 0.5p
cnb outnb 0 0.5p

* case c: 1 us ramp, reference 5 us after the ramp's end
vddc vddc 0 pwl(0 0 1u {vdd})
isetc 0 nrefc pwl(0 0 6u 0 6.1u 20u)
xrefc nrefc irefc 0 bench_mirror
xpdc pdc jc 0 photodiode cd={cd}
xdutc pdc outpc outnc irefc vddc 0 regainlift
cpc outpc 0 0.5p
cnc outnc 0 0.5p

* case d: 100 us ramp, reference 5 us after the ramp's end
vddd vddd 0 pwl(0 0 100u {vdd})
isetd 0 nrefd pwl(0 0 105u 0 105.1u 20u)
xrefd nrefd irefd 0 bench_mirror
xpdd pdd jd 0 photodiode cd={cd}
xdutd pdd outpd outnd irefd vddd 0 regainlift
cpd outpd 0 0.5p
cnd outnd 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp0 outn0 outpa outna outpb outnb outpc outnc outpd outnd
op
let final_p = v(outp0)
let final_n = v(outn0)
wrdata startup_op.txt final_p final_n
tran 10n 130u 0 10n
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
