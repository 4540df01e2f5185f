* the product in its bench: supply, reference mirror, photodiode and 0.5 pF loads
* The deck adds the photocurrent source ipd from j to ground.
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/reference.inc
.include $ROOT/cells/regainlift.spice

vdd vdd 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xpd pd j 0 photodiode cd={cd}
xdut pd outp outn iref vdd 0 regainlift
cloadp outp 0 0.5p
cloadn outn 0 0.5p
