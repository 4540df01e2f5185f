* headroom: least V_DS - V_DSsat outside the TIA core, dark and at 10 uA of photocurrent
.param cd=2p
.include $ROOT/benches/frontend.inc
ipd j 0 dc 0

.control
set num_threads=1
let pair = 10
let source = 10
let photo = 0
repeat 2
  alter ipd dc = $&photo
  op
  * post-amplifier pair and tail (the specification's row)
  let m1 = abs(@m.xdut.xopen.xnodes.xpa.x1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xnodes.xpa.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m2 = abs(@m.xdut.xopen.xnodes.xpa.x2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xnodes.xpa.x2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m3 = abs(@m.xdut.xopen.xnodes.xpa.xt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xnodes.xpa.xt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pair = min(pair, min(m1, min(m2, m3)))
  * follower sources and the reference mirror
  let f1 = abs(@m.xdut.xopen.xnodes.xbufp.xs.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xnodes.xbufp.xs.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let f2 = abs(@m.xdut.xopen.xnodes.xbufn.xs.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xnodes.xbufn.xs.msky130_fd_pr__pfet_01v8_lvt[vdsat])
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
