* headroom: least V_DS - V_DSsat, dark and at 10 uA of photocurrent
.param cd=2p
.include $ROOT/benches/frontend.inc
ipd j 0 dc 0

.control
set num_threads=1
let pair = 10
let core = 10
let photo = 0
repeat 2
  alter ipd dc = $&photo
  op
  * post-amplifier pair and tail (the specification's row)
  let m1 = abs(@m.xdut.xopen.xpa.x1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xpa.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m2 = abs(@m.xdut.xopen.xpa.x2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xpa.x2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m3 = abs(@m.xdut.xopen.xpa.xt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xpa.xt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pair = min(pair, min(m1, min(m2, m3)))
  * TIA core, I_b stacks, follower sources and the reference mirror
  let c1 = @m.xdut.xopen.xtia.xmain.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xtia.xmain.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let c2 = @m.xdut.xopen.xtia.xmain.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xtia.xmain.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let c3 = abs(@m.xdut.xopen.xtia.xmain.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xtia.xmain.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let c4 = abs(@m.xdut.xopen.xtia.xmain.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xtia.xmain.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let d1 = @m.xdut.xopen.xtia.xdummy.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xtia.xdummy.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let d2 = @m.xdut.xopen.xtia.xdummy.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xtia.xdummy.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let d3 = abs(@m.xdut.xopen.xtia.xdummy.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xtia.xdummy.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let d4 = abs(@m.xdut.xopen.xtia.xdummy.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xtia.xdummy.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let f1 = abs(@m.xdut.xopen.xbufp.xs.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xbufp.xs.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let f2 = abs(@m.xdut.xopen.xbufn.xs.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xbufn.xs.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let r1 = @m.xref.xmo.msky130_fd_pr__nfet_01v8[vds] - @m.xref.xmo.msky130_fd_pr__nfet_01v8[vdsat]
  let core = min(core, min(min(min(c1, c2), min(c3, c4)), min(min(d1, d2), min(d3, d4))))
  let core = min(core, min(min(f1, f2), r1))
  echo "at $&photo A: pair $&m1 $&m2 tail $&m3 main $&c1 $&c2 $&c3 $&c4 dummy $&d1 $&d2 $&d3 $&d4 followers $&f1 $&f2 reference $&r1"
  let photo = 10u
end
let sat_mv = pair * 1e3
let core_sat_mv = core * 1e3
echo "sat_mv = $&sat_mv"
echo "core_sat_mv = $&core_sat_mv"
.endc
.end
