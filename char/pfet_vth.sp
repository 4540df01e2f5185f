* pfet_01v8 and pfet_01v8_lvt thresholds, 20 uA diodes
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice PROCESS
.temp TEMP
vdd vdd 0 VDD
x1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
i1 d1 0 20u
x2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
i2 d2 0 20u
x3 d3 d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
i3 d3 0 20u

.control
set num_threads=1
op
let vt1 = abs(@m.x1.msky130_fd_pr__pfet_01v8[vth])
let vt2 = abs(@m.x2.msky130_fd_pr__pfet_01v8_lvt[vth])
let vt3 = abs(@m.x3.msky130_fd_pr__pfet_01v8_lvt[vth])
let vg1 = v(vdd) - v(d1)
let vg2 = v(vdd) - v(d2)
let vg3 = v(vdd) - v(d3)
echo "row pfet_01v8 10/0.5: |Vth|=$&vt1 |VGS|@20uA=$&vg1"
echo "row pfet_01v8_lvt 10/0.5: |Vth|=$&vt2 |VGS|@20uA=$&vg2"
echo "row pfet_01v8_lvt 30/6: |Vth|=$&vt3 |VGS|@20uA=$&vg3"
.endc
.end
