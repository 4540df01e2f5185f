* bias: PMOS cascode bias bank for the TIA pair, post-amplifier, buffers, la and loop, with power-down

.subckt bias iref en vb_ib vc_ib vcn vb_pa vbn vdd vss

* en buffer: on follows en, off is its complement
* hvt PMOS keep the logic's leakage at fast under 0.1 nA
xb1p off en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n off en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p on off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n on off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference switch, iref to the diode
* Transmission gate: ref sits at 0.6 V (slow) to 1.22 V (fast), where an NMOS
* or a PMOS alone runs out of gate drive. It is in series with the reference's
* output, so it moves only the iref pin, 9 to 22 mV lower (.op, four corners).
* lvt NMOS for gate drive at tt, where ref sits at 0.9 V
xsn iref on ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp iref off ref vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* reference: diode copy of xm3, carries I_ref
* exact copy of xm3 (30/6, 4 fingers) so I_b = I_ref; ref sits at vdd - V_SG ~0.6 V min
xp0 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=6 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
* ~10 kohm: joins ref to vb_ib; with the gates on vb_ib (~3.7 pF) it
* low-passes the reference noise at ~4 MHz; no DC current, so vb_ib = ref
xrf ref vb_ib vss sky130_fd_pr__res_high_po w=0.69 l=20

* nfet mirror rail vbn: 10 uA from vb_ib into an nfet diode
* half of xm3 (15/6): 10 uA at the same density
xp1 vbn vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* unit sink 8/4: long L for copy accuracy over V_DS 0.35..1.6 V; V_DSsat ~0.1 V
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vc_ib: weak lvt diode, V_SG = V_SG(xm3) + ~0.3 V
* 2.8/4 at 10 uA: xm3 V_SD - V_DSsat 0.14..0.19 V, xm4 >= 0.13 V at all corners
xpc vc_ib vc_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xn2 vc_ib vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vb_pa: diode of the post-amplifier source unit, 20 uA
* 10/0.5 = one consumer unit: 20 uA per 10 um of gate at equal V_SD
xpa vb_pa vb_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two unit sinks: 2 x 10 uA
* their gate a rail of its own, vbp, mirrored from vb_ib as vbn is: the
* la's and the loop's switching kicks vbn, and through these sinks it moved
* vb_pa and both outputs alike (5 to 18 mV at a decision flip, tt)
xp2 vbp vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn4 vbp vbp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3a vb_pa vbp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3b vb_pa vbp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcn: narrow replica of M1 fed through 6 x R_D
* twelve resistor units (1.41/3.3, as R_D's two) in series: tracks R_D in
* sheet, head and temperature; ~60 uA at tt, following I_D1 with vdd,
* process and resistor corner

* chain switch, on while en is high
* 100/0.15 hvt, ~50 ohm: drops ~3 mV at 60 uA, which the replica's ~2 kohm
* against the chain's 12 kohm cuts to 0.4 to 0.6 mV at vcn (.op, four corners)
xsc rc0 off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrc1 rc0 rc1 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc2 rc1 rc2 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc3 rc2 rc3 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc4 rc3 rc4 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc5 rc4 rc5 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc6 rc5 rc6 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc7 rc6 rc7 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc8 rc7 rc8 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc9 rc8 rc9 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc10 rc9 rc10 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc11 rc10 rc11 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrc12 rc11 vcn vss sky130_fd_pr__res_high_po w=1.41 l=3.3
* M1 replica, L = 0.15, W = 0.75: ~10x M1's current density puts
* vcn ~0.25 V above V_GS1 (M1, xm2 margins >= 100 mV at all corners)
xnc vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* ~4 pF of gate on vbn and on vb_pa against the logic's kicks
xcvbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcvpa vdd vb_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* power-down clamps: PMOS gates to vdd, NMOS gates to vss while en is low
* ref takes vb_ib with it through xrf
xuref ref on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuc vc_ib on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupa vb_pa on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn vbn off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbp vbp off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcn vcn off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
