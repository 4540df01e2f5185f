* supply: current from VDD, settled transient, dark
.param cd=2p
.include $ROOT/benches/frontend.inc
ipd j 0 dc 0

.control
set num_threads=1
save vdd#branch
tran 10n 5u
meas tran idd avg i(vdd) from=4u to=5u
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
