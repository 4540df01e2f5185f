* tia_pair: main and dummy level-shifting shunt-feedback TIAs

* One TIA. in and fb are tied in the product; they are split so that a bench
* can open the loop.
.subckt tia in fb out vb_ib vc_ib vcn vdd vss

* input device: ~0.6 mA at gm/Id ~14; W*L = 12 um^2 for the offset budget
xm1 x in vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=12.4 as=13.2 pd=98.5 ps=106.6

* cascode: takes the Miller C_gd off the input and lifts r_out
xm2 out vcn x vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=12.4 as=13.2 pd=98.5 ps=106.6

* R_D ~1.9 kohm: drops ~1.25 V at tt, A0 ~15
xrd vdd out vss sky130_fd_pr__res_high_po w=1.41 l=8

* R_F ~12.2 kohm
xrf out fb vss sky130_fd_pr__res_high_po w=1.41 l=52

* I_b source, 20 uA into fb
* lvt with long L: |V_GS| ~1.0 V at slow keeps vb_ib well above vss; W*L = 180 um^2
* holds sigma(dI/I) ~0.35 %
xm3 y vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=6 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* cascode hides xm3's ~1.5 pF from the input node
xm4 fb vc_ib y vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends tia

.subckt tia_pair in_m fb_m out_m in_d fb_d out_d vb_ib vc_ib vcn vdd vss
xmain in_m fb_m out_m vb_ib vc_ib vcn vdd vss tia
xdummy in_d fb_d out_d vb_ib vc_ib vcn vdd vss tia

* photodiode replica, 4 x 250 um^2 MIM ~2 pF
xcd1 in_d vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd2 in_d vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd3 in_d vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd4 in_d vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* wire load (estimate)
cw_in_m in_m vss 20f
cw_in_d in_d vss 20f
.ends tia_pair
