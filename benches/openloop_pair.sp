* openloop_pair: open-loop gain A0 of the main TIA, the pair alone at 100 kHz
* The pair is biased as in the product by kit devices here (diode copies of
* the I_b source, its cascode bias and the M1 replica) and loaded by a copy of
* the post-amplifier's input pair. Ideal sources stand only for the reference
* currents.

vdd vdd 0 {vdd}

* vb_ib: diode copy of xm3, 20 uA, as the bias bank's xp0
iref vb_ib 0 dc 20u
xp0 vb_ib vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=6 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
* vc_ib: weak lvt diode at 10 uA, as the bias bank's xpc
icas vc_ib 0 dc 10u
xpc vc_ib vc_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
* vcn: M1 replica fed through six R_D (twelve resistor units), as the bias bank's xnc
xrc1 vdd rc1 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc2 rc1 rc2 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc3 rc2 rc3 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc4 rc3 rc4 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc5 rc4 rc5 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc6 rc5 rc6 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc7 rc6 rc7 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc8 rc7 rc8 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc9 rc8 rc9 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc10 rc9 rc10 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc11 rc10 rc11 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc12 rc11 vcn 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
xnc vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* the pair: main loop closed for DC through lbreak, open for ac; the drive
* comes in through cdrive; the dummy closed on itself
lbreak fb_m in_m 1k
cdrive in_m drive 1
vdrive drive 0 dc 0 ac 1
xdut in_m fb_m out_m in_d in_d out_d vb_ib vc_ib vcn vdd 0 tia_pair

* load: the post-amplifier's input pair, tail and resistor loads
ipa vb_pa 0 dc 20u
xpa vb_pa vb_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt cs vb_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
x1 pa_n out_m cs vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
x2 pa_p out_d cs vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xr1 pa_n 0 0 sky130_fd_pr__res_high_po w=1.41 l=5.75
xr2 pa_p 0 0 sky130_fd_pr__res_high_po w=1.41 l=5.75

.control
set num_threads=1
save in_m out_m out_d
ac dec 20 10k 1g
let gain = -v(out_m) / v(in_m)
let gre = real(gain)
let gdb = db(gain)
meas ac a0 find gre at=100k
meas ac a0_db find gdb at=100k
.endc
.end
