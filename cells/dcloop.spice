* dcloop: offset-cancellation and ambient-light loop

* CMOS cells of the loop's logic

.subckt dcloop_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dcloop_inv

.subckt dcloop_inv_slow in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dcloop_inv_slow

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


.subckt dcloop_nlong3 d g s b w=0.42
x1 d g n1 b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x2 n1 g n2 b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x3 n2 g s b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends dcloop_nlong3

.subckt dcloop_plong d g s b w=0.42
x1 d g n1 b sky130_fd_pr__pfet_01v8_lvt w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x2 n1 g n2 b sky130_fd_pr__pfet_01v8_lvt w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x3 n2 g s b sky130_fd_pr__pfet_01v8_lvt w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends dcloop_plong

.subckt dcloop s1_p s1_n inj ped vc vg en vb_ib vb_pa vbn vdd vss

* en buffer
xen1 en enb vdd vss dcloop_inv
xen2 enb en_i vdd vss dcloop_inv

* pedestal, 2 uA into in_d: a tenth of the vb_ib unit (30/6 at 20 uA),
* V_ov ~0.3 V and long L for low noise
xped ped vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* integrator: ~20 pF MIM from vc to vb_ib
* C_int hangs from vb_ib, so vc follows the bias as vdd and the reference
* ramp, and the fine injector keeps its copy of I_ped with no work for the
* loop. Only vc is driven: a second acquire output on vb_ib left its
* mirrors' imbalance (~1 uA) in the reference diode, and vb_ib 7 mV low for
* the whole acquisition (start-up, fast).
xci1 vc vb_ib sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci2 vc vb_ib sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci3 vc vb_ib sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci4 vc vb_ib sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* preset: C_int shorted until en is high and the bias is up, so the fine
* injector starts at I_ped, whatever vb_ib is doing
xpsn vc pre vb_ib vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsp vc preb vb_ib vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fine injector: a copy of the pedestal unit on vg
xfine inj vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* coarse injector
* Four replicas of the fine unit on vg against a threshold of nine pedestal
* units on vb_ib: the excess flows once the fine injector carries 4.5 uA, above
* the dark offsets' 3 sigma, whatever the corner. The coarse device carries
* six times the excess.
xrep1 na vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep2 na vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep3 na vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep4 na vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna1 na na vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xna2 cg na vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xth cg vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=6 ad=7.83 as=7.83 pd=54.58 ps=54.58
* holds cg's pole above the loop's crossing while the excess is small
xrp vdd cg vss sky130_fd_pr__res_high_po w=0.35 l=300
xcd cg cg vdd vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.5 ad=1.9343 as=1.9343 pd=13.92 ps=13.92
* L = 0.5 keeps the capacitance at pd small; not lvt, which leaks at fast
xcoarse inj cg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcup cg en_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track transconductor, ~30 nS
* The pair runs in weak inversion at ~0.5 uA a side, and its loads mirror
* ~1:550 into nA outputs. Each output is a self-cascode, whose lower device
* sits at ~80 mV, so its current does not hang on vc. Both sides are alike
* up to the outputs; side 1 turns round in a 1:1 self-cascode at ~1 nA.
* s1 sees the pair only through 100 kohm
xtip s1_p tgp vss sky130_fd_pr__res_high_po w=0.35 l=100
xtin s1_n tgn vss sky130_fd_pr__res_high_po w=0.35 l=100
xtt tt vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xt1 td1 tgp tt vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt2 td2 tgn tt vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtl1 td1 td1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtl2 td2 td2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xto1a to1 td1 vdd vdd dcloop_plong w=1.2
xto1b tn1 td1 to1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xto2a to2 td2 vdd vdd dcloop_plong w=1.2
xto2b vc td2 to2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn1a tm1 tn1 vss vss dcloop_nlong3 w=1.2
xtn1b tn1 tn1 tm1 vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn2a tm2 tn1 vss vss dcloop_nlong3 w=1.2
xtn2b vc tn1 tm2 vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* acquire transconductor, ~9 uS, on only while acq is high
* 10 uA tails: vc slews at 0.5 V/us
* Each tail is a vbn copy over a fade device on tf, which follows tm one
* threshold down: near the end of a run G_int falls about a decade a
* microsecond, so vc keeps the mean of what the data did to it rather than
* its value at the last edge.
xab1 ab1 vbn af1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xab2 ab2 vbn af2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xaf1 af1 tf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xaf2 af2 tf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xas1 at1 acq ab1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xas2 at2 acq ab2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1 ad1 s1_p at1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2 ad2 s1_n at2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadeg at1 at2 vss sky130_fd_pr__res_high_po w=0.35 l=100
* loads and mirrors as self-cascodes, so that the systematic offset does not
* hang on vc
xal1a al1 ad1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xal1b ad1 ad1 al1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xal2a al2 ad2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xal2b ad2 ad2 al2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xao1a ao1 ad1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xao1b an1 ad1 ao1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xao2a ao2 ad2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xao2b ao ad2 ao2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xan1a am1 an1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan1b an1 an1 am1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xan2a am2 an1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan2b ao an1 am2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xaon ao acq vc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaop ao acqb vc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off: mirror gates to their rails
xau1 ad1 acq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xau2 ad2 acq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xad1 an1 acqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias detector: bk falls once vbn carries current
* Its settled state is low, where the operating point's gmin steps start.
xbk1 bk vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbk2 bk vss bku vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbk3 bku vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbk4 bk bok vdd vss dcloop_schmitt

* supply detector
* Two vertical pnp diodes at 1:8 area, fed from a divider tap through equal
* resistors, the larger with R3 in its emitter. Their emitters cross where
* the tap is near the bandgap voltage, so vdd is 1.47 to 1.51 V at every
* corner and temperature (detector alone, dc sweep).
* off with en low: the divider and the diodes would draw ~16 uA; hvt for
* its leakage at fast
xse vdds enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsr0 vdds st vss sky130_fd_pr__res_high_po w=0.35 l=34
xsrb st vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xsr1 st sa vss sky130_fd_pr__res_high_po w=0.35 l=90
xsr2 st sb vss sky130_fd_pr__res_high_po w=0.35 l=90
xsr3 sb se vss sky130_fd_pr__res_high_po w=0.35 l=17
xsq1 vss vss sa sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq2 vss vss se sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq3 vss vss se sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq4 vss vss se sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq5 vss vss se sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq6 vss vss se sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq7 vss vss se sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq8 vss vss se sky130_fd_pr__pnp_05v5_W0p68L0p68
xsq9 vss vss se sky130_fd_pr__pnp_05v5_W0p68L0p68
* comparator: so falls once sb is above sa, s2 then rises
* The weak pull-up holds so high while the first stage has no headroom.
xsct sct vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsc1 sd1 sa sct vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsc2 so sb sct vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsl1 sd1 sd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl2 so sd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 sw vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2 so vb_ib sw vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss2 s2 so vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssk s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsch s2 s2b vdd vss dcloop_schmitt
xsin s2b vok vdd vss dcloop_inv

* error filter: ~4 us on s1_p - s1_n
xfr1 s1_p fp vss sky130_fd_pr__res_high_po w=0.35 l=455
xfr2 s1_n fn vss sky130_fd_pr__res_high_po w=0.35 l=455
xfc fp fn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* window comparator, 0.25 to 0.36 V on fp - fn (four corners, dc sweep)
* Two 2 uA tails joined by 180 kohm: a side takes 3 of the 4 uA once
* fp - fn is ~0.3 V, set mostly by the resistor and I_ref, so a 1 us
* burst of full-scale error does not reach it (~0.17 V).
xwt1 wt1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xwt2 wt2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xwr wt1 wt2 vss sky130_fd_pr__res_high_po w=0.35 l=180
xw1 wd1 fp wt1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw2 wd2 fn wt2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwl1 wd1 wd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwl2 wd2 wd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwo1 wx1 wd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwo2 wx2 wd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* each output against 3 uA
xws1 wx1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.696 as=0.696 pd=5.38 ps=5.38
xws2 wx2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.696 as=0.696 pd=5.38 ps=5.38
xwb1 wx1 wy1 vdd vss dcloop_schmitt
xwb2 wx2 wy2 vdd vss dcloop_schmitt
* err high when either side is past its threshold
xwe wy1 wy2 err vdd vss dcloop_nand2

* timer: ~12 us of acquisition after each start pulse
* A start pulse charges tm to vdd and a ~120 nA sink discharges it. The
* pulses come through capacitors, so tm has no DC path but the sink: the
* operating point always finds the timer done and the loop in track, or in
* reset.
xtm1 tm pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm2 tm vbn vss vss dcloop_nlong w=2.4
xtm3 vss tm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* fade gate: tm less a follower's V_GS, so the fade comes well before done
xff vdd tm tf vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfs tf vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
* done once tm is about one threshold above vss, after the fade at every
* corner: a ratioed inverter, then a Schmitt trigger
xdn tmb tm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtm4 tmb doneb vdd vss dcloop_schmitt
xtm5 doneb done vdd vss dcloop_inv

* modes
* The supply detector acts only through the start pulse and acq, not on the
* preset, so that vc's operating point does not hang on it.
xl0 en_i bok pre vdd vss dcloop_nand2
xlp pre preb vdd vss dcloop_inv
xl1 en_i bok vok rst vdd vss dcloop_nand3
xl2 rst rstb vdd vss dcloop_inv
xl3 rst done acq vdd vss dcloop_nor2
xl4 acq acqb vdd vss dcloop_inv

* start pulses, ~50 ns each: 120 fF into a node held at vss by ~450 kohm
* the end of a reset
xps1 rstb pk1 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xps2 pk1 vss vss sky130_fd_pr__res_high_po w=0.35 l=450
* re-entry: a large error at the end of a timer run; a lasting error
* starts the timer again at the end of each run
* done reaches this gate ~100 ns late, so that the pulse is not cut short
* as the timer it starts takes done low
xdl1 done dlb vdd vss dcloop_inv_slow
xdl2 vss dlb vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdl3 dlb dld vdd vss dcloop_inv
xl5 err dld trigb vdd vss dcloop_nand2
xl6 trigb trig vdd vss dcloop_inv
xps3 trig pk2 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xps4 pk2 vss vss sky130_fd_pr__res_high_po w=0.35 l=450
xps5 pk1 pk2 pg vdd vss dcloop_nor2

.ends dcloop
