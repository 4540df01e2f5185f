* regainlift: the receiver, and its open views for the loop and model benches

* Every net between the blocks brought out: both TIA loops open at the R_F
* input ends, and the offset loop open between its integrator (vc) and the
* injector's control input (vg), so that a bench can drive and read them.
.subckt regainlift_nodes in_m fb_m out_m in_d fb_d out_d pa_p pa_n outp outn vc vg rxd en iref vdd vss
xhdr en in_m vdd vdd_tia vss header
xbias iref en vb_ib vc_ib vcn vb_pa vbn vdd vss bias
xtia in_m fb_m out_m in_d fb_d out_d vb_ib vc_ib vcn vdd_tia vss tia_pair
xpa out_m out_d pa_p pa_n vb_pa vdd vss postamp
xbufp pa_p outp vb_pa vdd vss buffer
xbufn pa_n outn vb_pa vdd vss buffer
xla outp outn s1_p s1_n rxd det acq en vb_pa vbn vdd vss la
xloop s1_p s1_n det vc vr acq pre en vb_ib vbn vdd vss dcloop
xinj vg vr acq pre in_m in_d en vb_ib vbn vdd vss injector

* wire loads (estimate)
cw_out_m out_m vss 10f
cw_out_d out_d vss 10f
cw_pa_p pa_p vss 10f
cw_pa_n pa_n vss 10f
cw_vb_pa vb_pa vss 10f
cw_vb_ib vb_ib vss 10f
cw_vc_ib vc_ib vss 10f
cw_vcn vcn vss 10f
cw_vbn vbn vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_s1_p s1_p vss 10f
cw_s1_n s1_n vss 10f
cw_inj in_m vss 10f
cw_ped in_d vss 10f
cw_en en vss 10f
cw_det det vss 10f
cw_acq acq vss 10f
cw_vr vr vss 10f
cw_pre pre vss 10f
.ends regainlift_nodes

* Both TIA loops open at the R_F input ends. A bench closes them for DC.
.subckt regainlift_open in_m fb_m in_d fb_d outp outn rxd en iref vdd vss
xnodes in_m fb_m out_m in_d fb_d out_d pa_p pa_n outp outn vc vc rxd en iref vdd vss regainlift_nodes
.ends regainlift_open

* The offset loop open between vc and vg, the TIA loops closed
.subckt regainlift_dcopen pd vc vg outp outn rxd en iref vdd vss
xnodes pd pd out_m in_d in_d out_d pa_p pa_n outp outn vc vg rxd en iref vdd vss regainlift_nodes
.ends regainlift_dcopen

* The product: photodiode cathode on pd
.subckt regainlift pd outp outn rxd en iref vdd vss
xopen pd pd in_d in_d outp outn rxd en iref vdd vss regainlift_open
.ends regainlift
