* regainlift: the front end, and its open-loop views for the loop and model benches

* Both TIA loops open at the R_F input ends, and the nets between the blocks
* brought out, so that the model bench can drive and read them.
.subckt regainlift_nodes in_m fb_m out_m in_d fb_d out_d pa_p pa_n outp outn iref vdd vss
xtia in_m fb_m out_m in_d fb_d out_d vb_ib vc_ib vcn vdd vss tia_pair
xbias iref vb_ib vc_ib vcn vb_pa vdd vss bias
xpa out_m out_d pa_p pa_n vb_pa vdd vss postamp
xbufp pa_p outp vb_pa vdd vss buffer
xbufn pa_n outn vb_pa vdd vss buffer

* wire loads (estimate)
cw_out_m out_m vss 10f
cw_out_d out_d vss 10f
cw_pa_p pa_p vss 10f
cw_pa_n pa_n vss 10f
cw_vb_pa vb_pa vss 10f
cw_vb_ib vb_ib vss 10f
cw_vc_ib vc_ib vss 10f
cw_vcn vcn vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends regainlift_nodes

* Both TIA loops open at the R_F input ends. A bench closes them for DC.
.subckt regainlift_open in_m fb_m in_d fb_d outp outn iref vdd vss
xnodes in_m fb_m out_m in_d fb_d out_d pa_p pa_n outp outn iref vdd vss regainlift_nodes
.ends regainlift_open

* The product: photodiode cathode on pd
.subckt regainlift pd outp outn iref vdd vss
xopen pd pd in_d in_d outp outn iref vdd vss regainlift_open
.ends regainlift
