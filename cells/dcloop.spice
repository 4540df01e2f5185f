* dcloop: offset-cancellation and ambient-light loop

* CMOS cells of the loop's logic

.subckt dcloop_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dcloop_inv

.subckt dcloop_nand2 a b out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dcloop_nand2

.subckt dcloop_nand3 a b c out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends dcloop_nand3

.subckt dcloop_nor2 a b out vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dcloop_nor2

* inverting Schmitt trigger, thresholds about vdd/2 +- 0.15 V
.subckt dcloop_schmitt in out vdd vss
xp1 x in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 out in x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3 x out vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 y in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 out in y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 y out vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dcloop_schmitt

* One long device as a stack of five 20 um pieces with common gates: the
* kit's models stop at L = 20 um.

.subckt dcloop_nlong d g s b w=0.42
x1 d g n1 b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x2 n1 g n2 b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x3 n2 g n3 b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x4 n3 g n4 b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x5 n4 g s b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends dcloop_nlong

.subckt dcloop s1_p s1_n inj ped vc vg en vb_ib vb_pa vbn vdd vss

* en buffer
xen1 en enb vdd vss dcloop_inv
xen2 enb en_i vdd vss dcloop_inv

* reference for the injectors and the pedestal
* ten units of the pedestal device, 20 uA: r sits at vdd - V_SG(unit, 2 uA)
xr r r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
* two vbn units
xrs r vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* r to vdd, ~20 pF: keeps r stiff where the loop crosses in acquire
xcr1 vdd r vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr2 vdd r vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr3 vdd r vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr4 vdd r vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr5 vdd r vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr6 vdd r vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* en low: r to vdd, so that the pedestal and, through the preset, vc turn off
xrup r en_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pedestal, 2 uA into in_d: one unit, V_ov ~0.35 V, long L for low noise
xped ped r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* integrator: ~20 pF MIM from vc to r
* C_int hangs from r, not vdd: vc then follows the bias as it ramps, and the
* fine injector keeps its copy of I_ped with no work for the loop.
xci1 vc r sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci2 vc r sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci3 vc r sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci4 vc r sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* preset: vc to r while in reset
xpsn vc rst r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsp vc rstb r vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fine injector: a copy of the pedestal unit on vg
xfine inj vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* coarse injector: ~30x the excess of a degenerated replica over a threshold
* The source resistor makes the replica ~20 uS over the whole range of vg, so
* the loop gain at 100 uA is ~35x that in the dark, not ~100x.
xc1 ca vg cs vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcrs vdd cs vss sky130_fd_pr__res_high_po w=0.35 l=27
* threshold sink, ~7 uA: above the replica's current at the dark offsets' 3 sigma
xcth ca vbn vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 ad=1.624 as=1.624 pd=12.18 ps=12.18
* soft turn-on: the first ~2 uA of excess flows here, and it keeps ca fast
xcra ca vss vss sky130_fd_pr__res_high_po w=0.35 l=270
xc2 ca ca vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3 cg ca vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=13.58 ps=13.58
* holds cg at vdd until the excess is real
xcrg vdd cg vss sky130_fd_pr__res_high_po w=0.35 l=270
xc4 cg cg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* coarse device: L = 0.5 keeps its capacitance at pd small; not lvt, whose
* leakage at fast, 85 C is ~0.5 uA with cg at vdd
xcoarse inj cg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcup cg en_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track transconductor, ~26 nS below 3 kHz and half that above
* The pair runs in weak inversion at ~0.6 uA a side. Its loads are short and
* wide, and they mirror ~1:800 into long outputs at ~0.8 nA, which match to
* ~2 %; the loads carry the current, so their poles sit near 500 kHz. Both
* sides are alike up to the outputs, so the transfer stays monotonic when a
* side is cut off. Side 1 turns round in a 1:1 nfet mirror at 0.8 nA, whose
* pole near 3 kHz carries half the signal: a doublet of at most 20 deg.
xtt tt vbn vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=11 ad=0.812 as=0.812 pd=6.18 ps=6.18
xt1 td1 s1_p tt vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2 td2 s1_n tt vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtl1 td1 td1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xtl2 td2 td2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xto1 tn1 td1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xto2 vc td2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtn1 tn1 tn1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtn2 vc tn1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* acquire transconductor, ~6 uS, on only while acq is high
xab ab vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xas at acq ab vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1 ad1 s1_p at vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 ad2 s1_n at vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xal1 ad1 ad1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xal2 ad2 ad2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xao1 an1 ad1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xao2 ao ad2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan1 an1 an1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan2 ao an1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output steered to vc in acquire and to r in track: in the dark vc sits at
* r, so the open switch has no voltage across it and leaks nothing into vc
xaon ao acq vc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaop ao acqb vc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarn ao acqb r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarp ao acq r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off: mirror gates to their rails, so that nothing leaks into vc in track
xau1 ad1 acq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xau2 ad2 acq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xad1 an1 acqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias detector: high once vb_ib carries current
xbk1 bk vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbk2 bk vdd vss vss dcloop_nlong w=1
xbk3 bk bkb vdd vss dcloop_schmitt
xbk4 bkb bok vdd vss dcloop_inv

* supply detector: vdd/2.2 against an nfet threshold
xdv1 vdd dv vss sky130_fd_pr__res_high_po w=0.35 l=120
xdv2 dv vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdv3 dn vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv4 dn dv vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdv5 dn vok vdd vss dcloop_schmitt

* error filter: ~5 us on s1_p - s1_n
xfr1 s1_p fp vss sky130_fd_pr__res_high_po w=0.35 l=455
xfr2 s1_n fn vss sky130_fd_pr__res_high_po w=0.35 l=455
xfc fp fn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* window comparator, +-0.15 V
xwt wt vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.48 ps=3.48
xw1 wd1 fp wt vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw2 wd2 fn wt vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwl1 wd1 wd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwl2 wd2 wd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwo1 wx1 wd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwo2 wx2 wd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* each output against 0.75 of the tail
xws1 wx1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
xws2 wx2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwb1 wx1 wy1 vdd vss dcloop_schmitt
xwb2 wx2 wy2 vdd vss dcloop_schmitt
* err high when either side is past its threshold
xwe wy1 wy2 err vdd vss dcloop_nand2

* timer: ~10 us of acquisition from the end of a restart
xtm1 tm vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtm2 vss tm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtm3 tm restart vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtm4 tm doneb vdd vss dcloop_schmitt
xtm5 doneb done vdd vss dcloop_inv

* modes
xl1 en_i bok vok rst vdd vss dcloop_nand3
xl2 rst rstb vdd vss dcloop_inv
xl5 rst done acq vdd vss dcloop_nor2
xl6 acq acqb vdd vss dcloop_inv

* re-entry: a large error at the end of a timer run restarts the timer
* The restart is a pulse from the rising edge of err AND done, so that the
* operating point does not hang on err: it always finds the loop in track.
* A lasting error then restarts the timer at the end of each run.
xl7 err done trigb vdd vss dcloop_nand2
xl8 trigb trig vdd vss dcloop_inv
* ~60 ns delay
xd1 trigd1 trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2 trigd1 trig vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3 vss trigd1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd4 trigd1 trigd vdd vss dcloop_inv
xl9 trigb trigd pulse vdd vss dcloop_nor2
xl3 rst pulse restartb vdd vss dcloop_nor2
xl4 restartb restart vdd vss dcloop_inv

.ends dcloop
