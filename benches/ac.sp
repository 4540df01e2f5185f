* ac: differential transimpedance and -3 dB bandwidth
.param cd=2p
.include $ROOT/benches/frontend.inc
ipd j 0 dc 0 ac 1

.control
set num_threads=1
save outp outn
ac dec 40 10k 2g
let zt = db(v(outp) - v(outn))
meas ac zt_dbohm find zt at=1e6
let lim = zt_dbohm - 3
meas ac bw when zt=lim fall=1
meas ac peak_db max zt
let bw_mhz = bw / 1e6
let peaking_db = peak_db - zt_dbohm
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
* Z_T curve for the datasheet, dBohm
set wr_singlescale
set wr_vecnames
wrdata ac.txt zt
.endc
.end
