* bias_copy: the bias bank's copies of the 20 uA reference, at their working drain voltages
* The bank (cells/bias.spice) is fed by the bench reference mirror with en
* high and loaded as in the receiver: the TIA pair behind its header on vb_ib,
* vc_ib and vcn, the post-amplifier and both buffers on vb_pa; only the 20 uA
* reference is an ideal source. Kit copies of the consumers' units read the
* currents: the TIA pair's I_b source and cascode (30/6 in 4 fingers, 10/0.5
* in 2, on vdd_tia) with the drain held at in_m, the TIA input, and the vb_pa
* unit (10/0.5) with the drain held at vb_pa, which is the bank's own diode
* current, and the vbn unit (8/4 nfet, 10 uA) with the drain held at vbn,
* over half the reference. A second vb_pa unit, held at the post-amplifier's tail node, is
* printed beside it: the tail's copy as the post-amplifier sees it.
.include $ROOT/benches/reference.inc
.include $ROOT/cells/header.spice
.include $ROOT/cells/tia_pair.spice
.include $ROOT/cells/postamp.spice
.include $ROOT/cells/buffer.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
iset 0 nref dc 20u
xref nref irefm 0 bench_mirror
vir iref irefm 0
xbias iref en vb_ib vc_ib vcn vb_pa vbn vdd 0 bias

* neighbours, as in regainlift_nodes, both TIA loops closed
xhdr en in_m vdd vdd_tia 0 header
xtia in_m in_m out_m in_d in_d out_d vb_ib vc_ib vcn vdd_tia 0 tia_pair
xpa out_m out_d pa_p pa_n vb_pa vdd 0 postamp
xbufp pa_p outp vb_pa vdd 0 buffer
xbufn pa_n outn vb_pa vdd 0 buffer
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* copy of the I_b source and cascode, drain held at the TIA input
xcm3 ycp vb_ib vdd_tia vdd_tia sky130_fd_pr__pfet_01v8_lvt w=30 l=6 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xcm4 dib vc_ib ycp vdd_tia sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
vib dib hib 0
eib hib 0 in_m 0 1

* the vb_pa unit, drain held at vb_pa
xcu du vb_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vpa du hpa 0
epa hpa 0 vb_pa 0 1
* the vbn unit, drain held at vbn
xcn dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vn hn dn 0
evn hn 0 vbn 0 1
* one post-amplifier tail unit, drain held at the tail node
xct dt vb_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vtl dt htl 0
etl htl 0 xpa.cs 0 1

.control
set num_threads=1
op
* the copies over the current that the iref pin takes
let iref_pin = i(vir)
let ib_ratio = i(vib) / iref_pin
let pa_ratio = i(vpa) / iref_pin
let vbn_ratio = i(vn) / (iref_pin / 2)
let tail_ratio = i(vtl) / iref_pin
let err_ib = 100 * abs(ib_ratio - 1)
let err_pa = 100 * abs(pa_ratio - 1)
let err_vbn = 100 * abs(vbn_ratio - 1)
let copy_err = err_ib
if err_pa > copy_err
  let copy_err = err_pa
end
if err_vbn > copy_err
  let copy_err = err_vbn
end
echo "iref_pin = $&iref_pin"
print v(vb_ib) v(vc_ib) v(vb_pa) v(vbn) v(vcn) v(in_m) v(vdd_tia) v(ycp) v(xpa.cs)
echo "ib_ratio = $&ib_ratio"
echo "pa_ratio = $&pa_ratio"
echo "vbn_ratio = $&vbn_ratio"
echo "tail_ratio = $&tail_ratio"
echo "copy_err = $&copy_err"
.endc
.end
