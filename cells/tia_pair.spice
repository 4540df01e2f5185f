* tia_pair: main and dummy level-shifting shunt-feedback TIAs

* One TIA. in and fb are tied in the product; they are split so that a bench
* can open the loop.
.subckt tia in fb out vb_ib vc_ib vcn vdd vss

* input device: ~0.6 mA at gm/Id ~14; W*L = 12 um^2 for the offset budget
* 8 fingers of 10 um at a 0.46 um gate pitch, sharing diffusion columns 0.31 um wide
xm1 x in vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=12.4 as=12.4 pd=82.48 ps=82.48

* cascode: takes the Miller C_gd off the input and lifts r_out
xm2 out vcn x vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=12.4 as=12.4 pd=82.48 ps=82.48

* R_D ~2.0 kohm: drops ~1.25 V at tt, A0 ~15
* two units of the resistor row (1.41/3.3, ~1.0 kohm each)
xrd1 vdd rd1 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrd2 rd1 out vss sky130_fd_pr__res_high_po w=1.41 l=3.3

* R_F ~12.2 kohm: twelve units
xrf1 out rf1 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrf9 rf8 rf9 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrf10 rf9 rf10 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrf11 rf10 rf11 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xrf12 rf11 fb vss sky130_fd_pr__res_high_po w=1.41 l=3.3

* I_b source, 20 uA into fb
* lvt with long L: |V_GS| ~1.0 V at slow keeps vb_ib well above vss; W*L = 180 um^2
* gives sigma(dI/I) ~0.5 % between the two (0.49 % at tt, 30 seeds; doc/design.md)
* 4 fingers of 7.5 um; the drain columns are its own, the source columns shared
xm3 y vb_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=6 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
* cascode hides xm3's ~1.5 pF from the input node
* 2 fingers of 5 um, one island each
xm4 fb vc_ib y vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
.ends tia

.subckt tia_pair in_m fb_m out_m in_d fb_d out_d vb_ib vc_ib vcn vdd vss
xmain in_m fb_m out_m vb_ib vc_ib vcn vdd vss tia
xdummy in_d fb_d out_d vb_ib vc_ib vcn vdd vss tia

* photodiode replica, 4 x 250 um^2 MIM ~2 pF
xcd1 in_d vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd2 in_d vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd3 in_d vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd4 in_d vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends tia_pair
