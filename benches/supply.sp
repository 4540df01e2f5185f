* supply: current from VDD, settled transient, dark
.param cd=2p
.include $ROOT/benches/frontend.inc
ipd j 0 dc 0

.control
set num_threads=1
save vdd#branch
tran 10n 1u
meas tran idd avg i(vdd) from=0.5u to=1u
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
