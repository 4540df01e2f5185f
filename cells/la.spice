* la: limiting amplifier, rxd decision and signal detector

.subckt la inp inn s1_p s1_n rxd det acq en vb_pa vbn vdd vss
* vb_pa is not used inside; every current here is a copy of the vbn unit
* (nfet_01v8 8/4 at 10 uA), which the bias bank cuts with en low.
* Gains and levels below are from the la alone on ideal inputs at its dark
* common mode, schematic, ac and .op at the four corners.

* stage 1 tail bias
* At fast the inputs sit at 0.64 V and leave the tail only ~0.08 V, too
* little for an 8/4 copy, so the tail is a wide nfet in weak inversion,
* mirrored from one vbn unit through a pfet pair.
* vbn unit, 10 uA
xb1 bp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long L for the 1:1 copy over V_SD 0.7 to 1.5 V
xb2 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3 bt bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 uA per square, weak inversion; the tail is ten of these
xb4 bt bt vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* stage 1: A1 3.4 to 4.6, s1 common mode vdd - 0.31 to vdd - 0.47 V
* tail 100 uA, 92 % of it left at fast where it sits at ~0.07 V
xt1 cs1 bt vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=10 ad=29 as=34.8 pd=205.8 ps=247
* input pair: its offset is what the loop leaves at outp - outn. nfet_01v8
* matches 1.6x better than the lvt device (3.4 against 5.5 mV um), and
* W*L = 110 um^2 gives sigma ~0.45 mV. 0.39 to 0.45 pF at each input with
* the cascode and degeneration below.
x1p k1n inp e1p vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=10 ad=31.9 as=38.28 pd=226.38 ps=271.7
x1n k1p inn e1n vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=10 ad=31.9 as=38.28 pd=226.38 ps=271.7
* degeneration ~0.9 kohm: g_m R_S ~0.8 steadies A1 over temperature and
* bootstraps C_gs; 384 um^2 holds its mismatch to ~0.07 mV
xrs1p e1p cs1 vss sky130_fd_pr__res_high_po w=12 l=32
xrs1n e1n cs1 vss sky130_fd_pr__res_high_po w=12 l=32
* cascode: takes the Miller C_gd off the inputs (~60 fF each)
xk1p o1_n vcas k1n vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xk1n o1_p vcas k1p vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* cascode gate ~0.4 V below vdd, following the supply like s1
xrk vdd vcas vss sky130_fd_pr__res_high_po w=1 l=100
xkb vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* loads ~8.5 kohm each, two 223 um^2 units for 0.14 % matching (~0.13 mV
* at the input); their capacitance sets o1's pole with the others
xr1p1 vdd r1p1 vss sky130_fd_pr__res_high_po w=4.2 l=53.2
xr1p2 r1p1 o1_p vss sky130_fd_pr__res_high_po w=4.2 l=53.2
xr1n1 vdd r1n1 vss sky130_fd_pr__res_high_po w=4.2 l=53.2
xr1n2 r1n1 o1_n vss sky130_fd_pr__res_high_po w=4.2 l=53.2
* to the offset loop
* The loop's sense inputs load s1 with ~0.13 pF; 50 kohm keeps that off the
* signal path above ~25 MHz. The loop draws no DC current from s1.
xr1lp o1_p s1_p vss sky130_fd_pr__res_high_po w=0.35 l=48
xr1ln o1_n s1_n vss sky130_fd_pr__res_high_po w=0.35 l=48

* stage 2: A2 2.7 to 3.0
* Degeneration of g_m R_S ~2.5 on a pair in weak inversion holds the gain
* near R_L/R_S, so that the signal at the detector spreads less over the
* corners. The loop nulls s1, so stage 2's offset sets the decision
* threshold; 24/0.5 holds it to sigma ~1 mV.
* tail, six vbn units
xt2 cs2 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
x2p s2_n o1_p e2p vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.74 ps=38.61
x2n s2_p o1_n e2n vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.74 ps=38.61
* degeneration ~3.4 kohm
xrs2p e2p cs2 vss sky130_fd_pr__res_high_po w=1 l=10
xrs2n e2n cs2 vss sky130_fd_pr__res_high_po w=1 l=10
* loads: six units of ~2.7 kohm, 0.48 V at 30 uA
xr2p1 vdd r2p1 vss sky130_fd_pr__res_high_po w=1 l=8
xr2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po w=1 l=8
xr2p3 r2p2 r2p3 vss sky130_fd_pr__res_high_po w=1 l=8
xr2p4 r2p3 r2p4 vss sky130_fd_pr__res_high_po w=1 l=8
xr2p5 r2p4 r2p5 vss sky130_fd_pr__res_high_po w=1 l=8
xr2p6 r2p5 s2_p vss sky130_fd_pr__res_high_po w=1 l=8
xr2n1 vdd r2n1 vss sky130_fd_pr__res_high_po w=1 l=8
xr2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=1 l=8
xr2n3 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=1 l=8
xr2n4 r2n3 r2n4 vss sky130_fd_pr__res_high_po w=1 l=8
xr2n5 r2n4 r2n5 vss sky130_fd_pr__res_high_po w=1 l=8
xr2n6 r2n5 s2_n vss sky130_fd_pr__res_high_po w=1 l=8

* stage 3: as stage 2 at 1.5x the current and 2/3 the resistances, since
* the detector loads s3; A3 2.6 to 2.9
xt3 cs3 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 l=4 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9
x3p s3_n s2_p e3p vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.74 ps=38.61
x3n s3_p s2_n e3n vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.74 ps=38.61
xrs3p e3p cs3 vss sky130_fd_pr__res_high_po w=1.5 l=10
xrs3n e3n cs3 vss sky130_fd_pr__res_high_po w=1.5 l=10
xr3p1 vdd r3p1 vss sky130_fd_pr__res_high_po w=1 l=8
xr3p2 r3p1 r3p2 vss sky130_fd_pr__res_high_po w=1 l=8
xr3p3 r3p2 r3p3 vss sky130_fd_pr__res_high_po w=1 l=8
xr3p4 r3p3 s3_p vss sky130_fd_pr__res_high_po w=1 l=8
xr3n1 vdd r3n1 vss sky130_fd_pr__res_high_po w=1 l=8
xr3n2 r3n1 r3n2 vss sky130_fd_pr__res_high_po w=1 l=8
xr3n3 r3n2 r3n3 vss sky130_fd_pr__res_high_po w=1 l=8
xr3n4 r3n3 s3_n vss sky130_fd_pr__res_high_po w=1 l=8

* stage 4: undegenerated for gain, A4 5.0 to 7.5
xt4 cs4 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
x4p s4_n s3_p cs4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
x4n s4_p s3_n cs4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr4p1 vdd r4p1 vss sky130_fd_pr__res_high_po w=1 l=8
xr4p2 r4p1 r4p2 vss sky130_fd_pr__res_high_po w=1 l=8
xr4p3 r4p2 r4p3 vss sky130_fd_pr__res_high_po w=1 l=8
xr4p4 r4p3 r4p4 vss sky130_fd_pr__res_high_po w=1 l=8
xr4p5 r4p4 s4_p vss sky130_fd_pr__res_high_po w=1 l=8
xr4n1 vdd r4n1 vss sky130_fd_pr__res_high_po w=1 l=8
xr4n2 r4n1 r4n2 vss sky130_fd_pr__res_high_po w=1 l=8
xr4n3 r4n2 r4n3 vss sky130_fd_pr__res_high_po w=1 l=8
xr4n4 r4n3 r4n4 vss sky130_fd_pr__res_high_po w=1 l=8
xr4n5 r4n4 s4_n vss sky130_fd_pr__res_high_po w=1 l=8

* band limit
* The chain's input noise rises with frequency (M1's noise across C_T), so
* its integral is set by how steeply the la rolls off above the band. A gate
* capacitor brings the pole of s4 down to those of o1, s2 and s3 (110 to
* 175 MHz over the corners, la alone): four near-equal poles cut the noise
* bandwidth more than two low ones. MOS gate capacitance, not MIM, since
* MIM falls with the resistors at fast. 6/2: at 3.5/2 the chain noise was
* 31.0 nA at fast on the receiver, 29.2 at 5.5/2 (chain_noise, fast).


xcs4p vss s4_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcs4n vss s4_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* differential to CMOS: symmetric OTA, push-pull into dec
* dec rises when s4_p > s4_n, that is with light
xtc csc vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcp dl s4_p csc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn dr s4_n csc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl dl dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr dr dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2x copies: 20 uA each way into dec
xcu dec dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcm dm dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmd dm dm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd dec dm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds dec low with en low, when no current defines it
xcoff dec enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* signal detector on stage 3, AC coupled
* The coupling takes the static offsets of stages 2 and 3 (~20 mV sigma at
* s3) out of the rectifier, so the detector sees only signal and noise.
* ~1 pF and ~0.5 Mohm, 0.5 us: a run of 7 bits droops ~25 %
xcdp s3_p ap sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdn s3_n an sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrbp vcmd ap vss sky130_fd_pr__res_high_po w=0.35 l=480
xrbn vcmd an vss sky130_fd_pr__res_high_po w=0.35 l=480

* The rectifier pair (gates on ap, an) and the reference pair (gates on
* vref, a threshold above their common mode vcmd) share one tail. The
* current of each side is mirrored into di, whose capacitor integrates the
* difference, so di rises only when the rectified signal outweighs the
* threshold on average.
* tail, two vbn units
xdt dt vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* W/L 20 at 5 uA, moderate inversion, so the pair rectifies; ~10 um^2 for
* ~1 mV against a threshold of ~12 mV
xda da ap dt vss sky130_fd_pr__nfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xdb da an dt vss sky130_fd_pr__nfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xdc db vref dt vss sky130_fd_pr__nfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xdd db vref dt vss sky130_fd_pr__nfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* mirrors: W/L 8 keeps V_SG low enough for the pairs' drains; 128 um^2 for
* ~1.5 % current matching
xdla da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xdlb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xdua di da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xdub dm2 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
* W/L 2 keeps the sink saturated down to di ~0.2 V, so that di compares
* the two currents sharply
xdmd dm2 dm2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdmo di dm2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* integrator, ~0.2 pF
xcint di vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* holds di low with en low
xdoff di enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds di low while the end-of-frame reset (rst, below) is high
xdrs di rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold reference
* 10 uA down a string of load units: vref sits 14 units below vdd and vcmd
* 0.4 unit (~12 mV) below vref. The threshold follows the resistor corner
* like the signal.
xrr1 vdd rr1 vss sky130_fd_pr__res_high_po w=1 l=8
xrr2 rr1 rr2 vss sky130_fd_pr__res_high_po w=1 l=8
xrr3 rr2 rr3 vss sky130_fd_pr__res_high_po w=1 l=8
xrr4 rr3 rr4 vss sky130_fd_pr__res_high_po w=1 l=8
xrr5 rr4 rr5 vss sky130_fd_pr__res_high_po w=1 l=8
xrr6 rr5 rr6 vss sky130_fd_pr__res_high_po w=1 l=8
xrr7 rr6 rr7 vss sky130_fd_pr__res_high_po w=1 l=8
xrr8 rr7 rr8 vss sky130_fd_pr__res_high_po w=1 l=8
xrr9 rr8 rr9 vss sky130_fd_pr__res_high_po w=1 l=8
xrr10 rr9 rr10 vss sky130_fd_pr__res_high_po w=1 l=8
xrr11 rr10 rr11 vss sky130_fd_pr__res_high_po w=1 l=8
xrr12 rr11 rr12 vss sky130_fd_pr__res_high_po w=1 l=8
xrr13 rr12 rr13 vss sky130_fd_pr__res_high_po w=1 l=8
xrr14 rr13 vref vss sky130_fd_pr__res_high_po w=1 l=8
xrth1 vref rth vss sky130_fd_pr__res_high_po w=5 l=8
xrth2 rth vcmd vss sky130_fd_pr__res_high_po w=5 l=8
* hysteresis: with det high the switch shorts half of the threshold.
* vref does not move; vcmd rises ~6 mV, which ap and an follow in 0.5 us,
* so the lower threshold takes hold after the detector has asserted, and
* the Schmitt trigger on di holds det until then.
* ~0.4 pF each: hold vref and vcmd still against the switch's gate swing,
* and tie them to vdd as the string does
xcvref vdd vref sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcvcmd vdd vcmd sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xdhs vref detb rth vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* the diode puts the sink near the stage tails' V_DS, so that it copies the
* vbn unit as they do
xdrd vcmd vcmd cr vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xdr cr vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* en buffer
xie1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xie1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xie2n enx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xie2p enx enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* det from the integrator; det also goes to the loop, which starts an
* acquisition on it
* Schmitt trigger, ~0.15 V either side of vdd/2 on di: the switched
* threshold takes hold only as ap and an follow vcmd (0.5 us), and until
* then di must integrate back across the window before det can release
xis1p dx di vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xis2p detb di dx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xis3p dx detb vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis1n dy di vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis2n detb di dy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis3n dy detb vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xid2n det detb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xid2p det detb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* end-of-frame reset
* A frame ends with the decision low, and the loop then pulls s1 back to
* balance over microseconds; the AC-coupled rectifier sees that return, and
* with the threshold halved while det is high it could hold det until the
* noise toggles the decision. Once data has stayed low for ~0.4 us (20
* bits; PRBS and 4PPM runs are at most 9), rst holds di low, and so det,
* until data rises: the detector must then integrate a real signal up to
* its assert level again. Data low, not data unchanged: at a frame's start
* after idle its zeros may all read as ones, and det must still rise.
* zt is held at vdd while data is high and falls at I/C while it is low;
* rst = (zt below the trip inverter's ~vdd/2) and (not data, or the loop
* still acquiring or ~1.5 us past its acquisition: ah, below).
* data's only load here: one minimum inverter
xzi1n datab data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzi1p datab data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* takes zt back to vdd from the trip level in ~5 ns, well inside one bit
* the recharge is blocked while ah is high once the timer has tripped, so
* that the reset then holds until ah falls
xzp zt datab zq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzq zq zblk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzb1n zbn zx zb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzb2n zb1 ah vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzb1p zbn zx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzb2p zbn ah vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzb3n zblk zbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzb3p zblk zbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* four vbn units in series, ~2.2 uA: a quarter unit that copies over the
* corners as the units do, 128 um^2 for ~1 % matching
* gates through ~90 kohm from vbn: when data rises, zt jumps to vdd, and
* the stack's charge kicked vbn, and with it vb_pa and both outputs, by
* 5 mV and 18 mV (start-up, tt); the resistor and ~1 pF of gate keep the
* kick on zg
xzr vbn zg vss sky130_fd_pr__res_high_po w=0.35 l=100
xzgc vss zg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzs1 zt zg zs1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xzs2 zs1 zg zs2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xzs3 zs2 zg zs3 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xzs4 zs3 zg vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ~0.78 pF for 0.4 us to the trip. The fall to the trip is ~vdd/2, and the
* MIM is high at slow (1.62 V) and low at fast (1.98 V), so C * vdd / I
* holds the time to 0.38 (fast) to 0.44 us (slow), 0.37 to 0.46 us over
* mismatch (la_reset record)
xzc zt vss sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
* zt at vss with en low, when vbn does not define it: reset from the start
xzoff zt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trip inverter, ~vdd/2: L = 0.5 for less crossbar current on the slow ramp
xzt1n zx zt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzt1p zx zt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rst = zx and (datab or ah): data rising releases it at once, but not
* while the loop still acquires. A frame that ends inside its acquisition
* leaves the loop to return to the dark's balance at ~1 us, and that return
* overshoots by a few mV at s1: the decision then rises, and the coupling's
* stored drift raised det again (8 late edges at tt). The loop's acq ends
* ~10 us after the start; a frame from idle starts with it low.
xzn1n rm zx rn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xzn2n rn datab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xzn3n rn ah vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xzn1p rm zx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xzn2p rm datab rp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xzn3p rp ah vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xzo1n rst rm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzo1p rst rm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ah: acq held ~1.5 us past its fall
* The return of s1 to balance ends only as acquisition does (1 to 3 us
* after a frame's last bit), and stage 3 then swings across its range; the
* detector's coupling (0.5 us) carries that swing for ~1 us more. With the
* reset released at acq's fall, det rose again on it (36 late rxd edges,
* the last 4.2 us after the last bit, frame_end at slow_hot). hd is charged
* to vdd while acq is high and falls at I/C after it; ah is hd above the
* trip inverter's ~vdd/2.
xah1n acqb acq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xah1p acqb acq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* charges hd in ~10 ns; open with en low, so that nothing flows then
xahc hd acqb hps vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xahe hps enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four quarter-width vbn units (4/8 against 8/4) in series on zg, ~0.6 uA;
* ~0.55 uA flows from vdd only while acq is high
xas1 hd zg hs1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xas2 hs1 zg hs2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xas3 hs2 zg hs3 vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xas4 hs3 zg vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ~1 pF: C * vdd / 2 / I ~1.5 us, following vdd and the MIM corner as zt does
xac hd vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* hd at vss with en low
xaoff hd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trip inverter, ~vdd/2, and ah
xat1n hdx hd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat1p hdx hd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xat2n ah hdx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat2p ah hdx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* data from the decision
xic1n decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xic1p decb dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xic2n data decb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xic2p data decb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* rxd = data and det and en
xg1n g data g1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xg2n g1 det g2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xg3n g2 enx vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xg1p g data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p g det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3p g enx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output: the kit buffer input and 20 fF
xon rxd g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop rxd g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends la
