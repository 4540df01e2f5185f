* a typed tt card for the record tests, near the model bench's fit; gm*r_out = 17
.model regainlift_fit regainlift (c_in=0.3p gm=8.5m f_gm=6g r_out=2k c_out=100f r_f=12.2k c_f=20f
+ v_in0=0.75 v_out0=0.5 vdd=1.8 c_replica=2p
+ c_ii=5f c_io=6f c_oi=60f c_oo=37f
+ a_pa=3.2 f_pa=600meg v_pa_max=0.54 a_buf=0.89 f_buf=500meg
+ v_cm=0.77 v_os=-0.009
+ in_white=4e-24 in_flicker=0 af=1 en_white=0)
