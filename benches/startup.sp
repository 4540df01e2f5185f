* startup: settling after the supply ramp, four orders of supply and reference
* One receiver, run through the four cases one after another, each from
* power-off; en is tied to its supply, so the receiver wakes as it is
* powered. Each case alone needs the time steps of its own edges only, and
* the short-ramp cases a record of their own length.
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc
.include $ROOT/cells/regainlift.spice
.param cd=2p
* Gear integration: with the trapezoidal rule the first deck of this bench
* (five receivers at once) made a 60 ns runt on the loop's timer (done) in
* case d at tt, with the TIA pair extracted, and a 22 mV kick on both
* outputs; gear shows a clean edge (doc/failures.md)
.option method=gear

* the supply and the reference: their DC values give the final operating
* point; each case sets their ramps (case a here: 1 us ramp, reference with
* the supply)
vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
iset 0 nref dc 20u pwl(0 0 1u 20u)
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
xdut pd outp outn rxd vsup iref vsup 0 regainlift
xloads outp outn rxd vsup 0 pin_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
op
let final_p = v(outp)
let final_n = v(outn)
wrdata startup_op.txt final_p final_n
* the final supply, kept as a variable: vectors stay with the plot that made them
let vfinal = @vsup[dc]
set vf = "$&vfinal"
* case a: 1 us ramp, reference with the supply; 30 us after the ramp
tran 10n 31u 0 50n
linearize
let outp_a = v(outp)
let outn_a = v(outn)
wrdata startup_a.txt outp_a outn_a
* case b: 100 us ramp, reference with the supply
alter @vsup[pwl] = [ 0 0 100u $vf ]
alter @iset[pwl] = [ 0 0 100u 20u ]
tran 10n 130u 0 50n
linearize
let outp_b = v(outp)
let outn_b = v(outn)
wrdata startup_b.txt outp_b outn_b
* case c: 1 us ramp, reference 5 us after the ramp's end
alter @vsup[pwl] = [ 0 0 1u $vf ]
alter @iset[pwl] = [ 0 0 6u 0 6.1u 20u ]
tran 10n 36u 0 50n
linearize
let outp_c = v(outp)
let outn_c = v(outn)
wrdata startup_c.txt outp_c outn_c
* case d: 100 us ramp, reference 5 us after the ramp's end
alter @vsup[pwl] = [ 0 0 100u $vf ]
alter @iset[pwl] = [ 0 0 105u 0 105.1u 20u ]
tran 10n 135u 0 50n
linearize
let outp_d = v(outp)
let outn_d = v(outn)
wrdata startup_d.txt outp_d outn_d
.endc
.end
