* one TIA alone: noise contributions, 100 kHz to 35 MHz
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice PROCESS
.include ROOT/cells/tia_pair.spice
.include ROOT/benches/photodiode.inc
.temp TEMP
vdd vdd 0 VDD
* ideal bias for the block alone: vb_ib from a copy of the I_b device
xb1 vb_ib vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
ib1 vb_ib 0 20u
evc vc_ib 0 vb_ib 0 1
vsh vcx vc_ib 0.35
xn1 nd nd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
rsh vcn nd 3k
in1 vdd vcn 75u
xpd pd j 0 photodiode cd=2p
ipd j 0 dc 0 ac 1
x1 pd pd out vb_ib vcx vcn vdd 0 tia
cl out 0 250f

.control
set num_threads=1
noise v(out) ipd dec 20 100k 35meg 1
setplot noise2
* each part's share of the output power, scaled onto the input total
let scale = inoise_total * 1e9 / onoise_total
let m1 = onoise_total.m.x1.xm1.msky130_fd_pr__nfet_01v8 * scale
let m1_flicker = onoise_total.m.x1.xm1.msky130_fd_pr__nfet_01v8.1overf * scale
let m1_thermal = onoise_total.m.x1.xm1.msky130_fd_pr__nfet_01v8.id * scale
let rf = sqrt(onoise_total_r.x1.xrf.rbody^2 + onoise_total_r.x1.xrf.rhead^2) * scale
let rd = sqrt(onoise_total_r.x1.xrd.rbody^2 + onoise_total_r.x1.xrd.rhead^2) * scale
let ib = onoise_total.m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt * scale
let ibc = onoise_total.m.x1.xm4.msky130_fd_pr__pfet_01v8_lvt * scale
let total = inoise_total * 1e9
echo "row total $&total nA rms; M1 $&m1 (flicker $&m1_flicker, thermal $&m1_thermal)"
echo "row R_F $&rf, R_D $&rd, I_b device $&ib, I_b cascode $&ibc nA rms"
.endc
.end
