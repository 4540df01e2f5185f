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

.subckt dcloop_nor3 a b c out vdd vss
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpc out c mid2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dcloop_nor3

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

* One long device as a stack of 20 um pieces with common gates: the kit's
* models stop at L = 20 um.

.subckt dcloop_plong2 d g s b w=0.42
x1 d g n1 b sky130_fd_pr__pfet_01v8_lvt w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x2 n1 g s b sky130_fd_pr__pfet_01v8_lvt w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends dcloop_plong2

.subckt dcloop_nlong d g s b w=0.42
x1 d g n1 b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x2 n1 g n2 b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x3 n2 g n3 b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x4 n3 g n4 b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
x5 n4 g s b sky130_fd_pr__nfet_01v8 w={w} l=20 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends dcloop_nlong





.subckt dcloop s1_p s1_n det vc vr acq pre en vb_ib vbn vdd vss

* en buffer
xen1 en enb vdd vss dcloop_inv
xen2 enb en_i vdd vss dcloop_inv

* integrator: ~20 pF MIM floating between vc and vr, which the injector
* reads; ~2 pF of gate from each plate to vss for their common mode
* Each side of the transconductor sources into one plate, and matched sinks
* that carry only the common mode pull both down alike, so the signal path
* has no turn-round: a 1:1 nfet turn-round at the nA output put a doublet
* at 11 kHz in track and 110 kHz in acquire, and acquisition overshot the
* frame's mean and rang after its end.
xci1 vc vr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci2 vc vr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci3 vc vr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci4 vc vr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcm1 vss vc vss vss sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcm2 vss vr vss vss sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* preset: both plates on vb_ib until en is high and the bias is up, so
* the injector starts at its dark balance. Alike switches from each plate:
* as vb_ib falls when the reference arrives, the plates follow it together
* (a plate shorted through the other lagged it by 26 mV, tt). Small
* switches: their charge at the release moves the plates' common mode,
* which the injector's two OTAs do not follow alike.
xpsn vc pre vb_ib vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsp vc preb vb_ib vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprn vr pre vb_ib vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprp vr preb vb_ib vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transconductor, track ~150 nS, acquire ~1.1 uS into the floating C_int
* One pair and one set of mirrors for both modes, so that both null s1 at
* the same point: acquisition raises the pair's tail from 1 to ~10 uA. The
* pair stays near weak inversion, where its offset and the mirrors' ratio
* errors do not hang on the current. The loads mirror ~1:83 into nA
* outputs, each a self-cascode whose lower device sits at ~0.1 V, so its
* current does not hang on the plate's voltage. vc rises against vr with
* s1_p - s1_n, as with light.
* s1 sees the pairs only through 100 kohm
xtip s1_p tgp vss sky130_fd_pr__res_high_po w=0.35 l=100
xtin s1_n tgn vss sky130_fd_pr__res_high_po w=0.35 l=100
* track tail, a tenth of the vbn unit
xtt tt vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
* acquire tail, 9 tenths of the unit, faded on tf and switched by acq at
* its source: a switch between it and the pair swung its drain 0.27 V at
* done and kicked vbn, and with it vb_pa, by 5 mV (start-up, tt). At 12
* tenths the acquire margin in the dark fell to 44 deg (tt) once the
* outputs grew to 4.8/40, whose channel adds its delay at the crossing
xta1 tt vbn ta2 vss sky130_fd_pr__nfet_01v8 w=7.2 l=4 ad=2.088 as=2.088 pd=15.38 ps=15.38
xta2 ta2 tf ta3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xta3 ta3 acqi vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1 td1 tgp tt vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt2 td2 tgn tt vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* loads and outputs at 640 and 192 um^2: a side's offset at s1 is the
* loads' and the outputs' V_T mismatch, lvt pfets in weak inversion
* (40/4 and 2.4/20 left 0.72 mV sigma at outp - outn, 30 samples, tt); their
* ~7 pF at td puts its pole near 0.3 MHz in track, 20x the crossing
xtl1 td1 td1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtl2 td2 td2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xto1a to1 td1 vdd vdd dcloop_plong2 w=4.8
xto1b vc td1 to1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xto2a to2 td2 vdd vdd dcloop_plong2 w=4.8
xto2b vr td2 to2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode sinks and their servo
* A pfet pair on a copy of the transconductor's tail, so that its reach
* follows the mode and the fade, compares the plates' mean with vb_ib; the
* vb_ib half feeds the sinks' nfet diode, which at balance carries half the
* tail, a side's current, and the sinks copy it 1:83 as the outputs do.
* Plates high turn more into the diode and pull both down alike.
xct1 cr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xca1 cr1 vbn ca2 vss sky130_fd_pr__nfet_01v8 w=7.2 l=4 ad=2.088 as=2.088 pd=15.38 ps=15.38
xca2 ca2 tf ca3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xca3 ca3 acqi vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrd cr1 cr1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcrs cts cr1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcq1 vss vc cts vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcq2 vss vr cts vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcq3 cn vb_ib cts vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the sinks' diode has the pfet loads' W/L at the same current, the sinks
* the outputs' W/L and 4/2. The sinks stay at 2.4/20: at 4.8/40 their ~3 pF
* more on cn slowed the common-mode servo, and a 1 uA frame's acquisition
* overshot and lost det (frame_start at tt, 5.46 us and over)
xcn cn cn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcs1a cs1 cn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcs1b vc cn cs1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs2a cs2 cn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcs2b vr cn cs2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slew path, acquisition only: up to ~0.3 uA either way once s1 is beyond
* ~+-0.3 V, for the ambient step, the wake and large frames
* A pair degenerated by 200 kohm on two tails of one unit (1.6/4, ~1.7 uA).
* Each drain draws from a fixed 1.5-unit source and a diode: the diode
* carries only what the side takes beyond that, so the path is dead inside
* the band and its offset only moves the band's edges. The band sits above
* the half swing of a 1 uA frame at s1.
xsw1t vw1 vbn vx1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsw2t vw2 vbn vx2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsx1 vx1 tf vy1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsx2 vx2 tf vy2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsy1 vy1 acqi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsy2 vy2 acqi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 vd1 tgp vw1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2 vd2 tgn vw2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdeg vw1 vw2 vss sky130_fd_pr__res_high_po w=0.35 l=200
* fixed sources: three units into two 40/1 diodes, copied by one each, so
* that every ratio here is a count of equal devices. Wide, in weak
* inversion: a source carrying less than its share drops only ~30 mV, so
* the excess diode stays off inside the band even at fast, 85 C.
xsbn1 vfb vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsbn2 vfb vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsbn3 vfb vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsbp1 vfb vfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsbp2 vfb vfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsf1 vd1 vfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsf2 vd2 vfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* excess diodes and their copies: side 1 into vc and out of vr, side 2
* into vr and out of vc, so that the slew moves the plates apart and not
* their common mode
* lvt diodes keep the pair's drains ~0.15 V above its sources, which sit
* only ~1 V below vdd; at W/L 1/4 they conduct a few nA at most inside the
* band at fast, 85 C (2/1 leaked 11 to 16 nA there). The copies onto the
* plates are over acq switches of regular Vt: in track their gates sit at
* the rails, and the stacked off devices leak far less than the track
* outputs carry (an lvt copy alone leaked enough to move the null by 8 mV).
xse1 vd1 vd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso1 vc vd1 vo1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsv1 vo1 acqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm1 vn1 vd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 vn1 vn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsk1 vr vn1 vq1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu1 vq1 acqi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse2 vd2 vd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso2 vr vd2 vo2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsv2 vo2 acqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm2 vn2 vd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 vn2 vn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsk2 vc vn2 vq2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu2 vq2 acqi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start on a frame: det held high for ~1.2 us starts an acquisition, as the
* end of a reset does. A 1 mA burst of 1 us does not last long enough.
* 0.5 uA into ~0.6 pF to the Schmitt trigger's upper threshold
xqd det detb_q vdd vss dcloop_inv
xqn qn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp qn qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqs q qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqc q vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xqr q detb_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt q qb vdd vss dcloop_schmitt
xqi qb detq vdd vss dcloop_inv

* bias detector: bk falls once vbn carries current
* Its settled state is low, where the operating point's gmin steps start.
xbk1 bk vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbk2 bk vss bku vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbk3 bku vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbk4 bk bok vdd vss dcloop_schmitt
* bias held ~2 us more before the preset ends: the injector's control path
* settles ~3 us after the bias, and releasing the plates before it made the
* loop chase its start (start-up, 1 us ramp, 12 us at tt). 0.5 uA from vbn
* discharges ~1 pF from vdd to the Schmitt trigger's lower threshold.
xbd1 bd bok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2 bd vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbd3 bd vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbd4 bd bokd vdd vss dcloop_schmitt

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
* fade gate: tm less an lvt follower's V_GS, into lvt fade devices: the
* fade runs while tm passes two lvt thresholds, after ~4 us (slow) to ~7 us
* (tt) of full acquisition and well before done (regular devices faded
* within 1 us at slow, -40 C)
xff vdd tm tf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfs tf vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
* no fade while the filtered error is large (an ambient step, a wake): the
* acquisition then slews at full strength until the error is back inside
* the window, and a lasting error restarts it at done
xfe err errb vdd vss dcloop_inv
xfu tf errb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* done once tm is about one threshold above vss, after the fade at every
* corner: a ratioed inverter, then a Schmitt trigger
xdn tmb tm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtm4 tmb doneb vdd vss dcloop_schmitt
xtm5 doneb done vdd vss dcloop_inv

* modes
* The supply detector acts only through the start pulse and acq, not on the
* preset, so that vc's operating point does not hang on it.
xl0 en_i bokd pre vdd vss dcloop_nand2
xlp pre preb vdd vss dcloop_inv
xl1 en_i bokd vok rst vdd vss dcloop_nand3
xl2 rst rstb vdd vss dcloop_inv
xl3 rst done acqi vdd vss dcloop_nor2
* to the injector: its low-pass fast in acquisition and through the preset,
* so that its gates settle with the bias and not at the track corner
xl7 acqi pre acqn vdd vss dcloop_nor2
xl8 acqn acq vdd vss dcloop_inv
xl4 acqi acqb vdd vss dcloop_inv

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
* a frame: det qualified
xps6 detq pk3 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xps7 pk3 vss vss sky130_fd_pr__res_high_po w=0.35 l=450
xps5 pk1 pk2 pk3 pg vdd vss dcloop_nor3

.ends dcloop
