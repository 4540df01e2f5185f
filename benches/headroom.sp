* headroom: least V_DS - V_DSsat outside the TIA core, dark and at 10 uA of photocurrent
* The post-amplifier and the buffers may be extracted from their layouts,
* whose devices are renumbered and split finger by finger, so V_DSsat is read
* from replicas: bench copies of the devices (the schematic's sizes) whose
* terminals are held by voltage-controlled sources at the real devices' node
* voltages. A replica carries its own current from those sources and loads
* nothing in the receiver; at equal bias and size its V_DSsat is the real
* device's (no mismatch at the corners). V_DS is the real node difference.
.param cd=2p
.include $ROOT/benches/frontend.inc
ipd j 0 dc 0

* the post-amplifier's pair and tail (cells/postamp.spice: x1, x2, xt)
* x1: drain outn (pa_n), gate inp (out_m), source cs; x2: drain outp (pa_p), gate inn (out_d)
ed1 d1 0 xdut.xopen.pa_n 0 1
eg1 g1 0 xdut.xopen.out_m 0 1
ed2 d2 0 xdut.xopen.pa_p 0 1
eg2 g2 0 xdut.xopen.out_d 0 1
ecs cs 0 xdut.xopen.xnodes.xpa.cs 0 1
evb vb 0 xdut.xopen.xnodes.vb_pa 0 1
xr1 d1 g1 cs vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xr2 d2 g2 cs vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xrt cs vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* the buffers' sources (cells/buffer.spice: xs, drain on the buffer's output)
eop op 0 outp 0 1
eon on 0 outn 0 1
xrsp op vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xrsn on vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

.control
set num_threads=1
let pair = 10
let source = 10
let photo = 0
repeat 2
  alter ipd dc = $&photo
  op
  * post-amplifier pair and tail (the specification's row)
  let m1 = (v(cs) - v(d1)) - abs(@m.xr1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m2 = (v(cs) - v(d2)) - abs(@m.xr2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m3 = (v(vdd) - v(cs)) - abs(@m.xrt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pair = min(pair, min(m1, min(m2, m3)))
  * follower sources and the reference mirror
  let f1 = (v(vdd) - v(op)) - abs(@m.xrsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let f2 = (v(vdd) - v(on)) - abs(@m.xrsn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let r1 = @m.xref.xmo.msky130_fd_pr__nfet_01v8[vds] - @m.xref.xmo.msky130_fd_pr__nfet_01v8[vdsat]
  let source = min(source, min(min(f1, f2), r1))
  echo "at $&photo A: pair $&m1 $&m2 tail $&m3 followers $&f1 $&f2 reference $&r1"
  let photo = 10u
end
let sat_mv = pair * 1e3
let source_sat_mv = source * 1e3
echo "sat_mv = $&sat_mv"
echo "source_sat_mv = $&source_sat_mv"
.endc
.end
