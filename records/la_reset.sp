* la_reset: the la's end-of-frame reset on runs of 17 to 24 zeros and one of 40, la and bias alone, ideal inputs
.include $ROOT/benches/reference.inc
.include $ROOT/benches/loads.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xbias iref en vb_ib vc_ib vcn vb_pa vbn vdd 0 bias

* 0/1 V bits at 50 Mb/s, 2 ns edges: a one, then 17, 18, ... 24 zeros, each
* run after a single one, then a one and 40 zeros
vbits bits 0 pwl(
+ 0n 0 99n 0 101n 1 119n 1 121n 0 459n 0 461n 1 479n 1 481n 0 839n 0 841n 1
+ 859n 1 861n 0 1239n 0 1241n 1 1259n 1 1261n 0 1659n 0 1661n 1 1679n 1
+ 1681n 0 2099n 0 2101n 1 2119n 1 2121n 0 2559n 0 2561n 1 2579n 1 2581n 0
+ 3039n 0 3041n 1 3059n 1 3061n 0 3539n 0 3541n 1 3559n 1 3561n 0 )
* +-25 mV differential about the outputs' dark level: the decision is
* firm, and the reset sees data as the receiver makes it
einp inp 0 vol='0.75 + 0.025 * (2 * v(bits) - 1)'
einn inn 0 vol='0.75 - 0.025 * (2 * v(bits) - 1)'
xla inp inn s1_p s1_n rxd det 0 en vb_pa vbn vdd 0 la
* the loop's sense inputs on s1 and its gate on det, rxd's pin load
cs1p s1_p 0 0.13p
cs1n s1_n 0 0.13p
cdet det 0 10f
xloads inp inn rxd vdd 0 pin_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xla.data xla.rst
tran 0.1n 4.4u 0 0.5n
linearize
let data = v(xla.data)
let rst = v(xla.rst)
wrdata la_reset.txt data rst
.endc
.end
