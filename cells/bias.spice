* bias: PMOS cascode bias bank for the TIA pair, post-amplifier and buffers

.subckt bias iref vb_ib vc_ib vcn vb_pa vdd vss

* reference: diode copy of xm3, carries I_ref
* exact copy of xm3 (30/6, 4 fingers) so I_b = I_ref; iref sits at vdd - V_SG ~0.6 V min
xp0 iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=6 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
* ~10 kohm: joins iref to vb_ib; with the gates on vb_ib (~3.7 pF) it
* low-passes the reference noise at ~4 MHz; no DC current, so vb_ib = iref
xrf iref vb_ib vss sky130_fd_pr__res_high_po w=0.69 l=20

* nfet mirror rail: 10 uA from vb_ib into an nfet diode
* half of xm3 (15/6): 10 uA at the same density
xp1 nb vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* unit sink 8/4: long L for copy accuracy over V_DS 0.35..1.6 V; V_DSsat ~0.1 V
xn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vc_ib: weak lvt diode, V_SG = V_SG(xm3) + ~0.3 V
* 2.8/4 at 10 uA: xm3 V_SD - V_DSsat 0.14..0.19 V, xm4 >= 0.13 V at all corners
xpc vc_ib vc_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xn2 vc_ib nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vb_pa: diode of the post-amplifier source unit, 20 uA
* 10/0.5 = one consumer unit: 20 uA per 10 um of gate at equal V_SD
xpa vb_pa vb_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two unit sinks: 2 x 10 uA
xn3a vb_pa nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3b vb_pa nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcn: narrow replica of M1 fed through 6 x R_D
* twelve resistor units (1.41/3.3, as R_D's two) in series: tracks R_D in
* sheet, head and temperature; ~60 uA at tt, following I_D1 with vdd,
* process and resistor corner
xrc1 vdd rc1 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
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

.ends bias
