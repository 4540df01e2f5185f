* fhp: low -3 dB corner of the transimpedance with the loop closed, dark and at 100 uA
.param cd=2p
.include $ROOT/benches/frontend.inc
ipd j 0 dc 0 ac 1

.control
set num_threads=1
save outp outn
ac dec 40 1 100meg
let zt = db(v(outp) - v(outn))
meas ac zt_dark find zt at=1e6
let lim = zt_dark - 3
meas ac fhp_dark when zt=lim rise=1
let fhp_dark_khz = fhp_dark / 1e3
echo "fhp_dark_khz = $&fhp_dark_khz"
set worst = $&fhp_dark_khz

alter ipd dc = 100u
ac dec 40 1 100meg
let zt = db(v(outp) - v(outn))
meas ac zt_100u find zt at=1e6
let lim = zt_100u - 3
meas ac fhp_100u when zt=lim rise=1
let fhp_100u_khz = fhp_100u / 1e3
echo "fhp_100u_khz = $&fhp_100u_khz"
if $&fhp_100u_khz > $worst
  set worst = $&fhp_100u_khz
end
echo "fhp_khz = $worst"
.endc
.end
