* headroom_tia: least V_DS - V_DSsat in the TIA pair, dark and at 10 uA of photocurrent
* The probes name schematic devices of tia_pair, which extraction renumbers:
* this bench runs with the core on its schematic only.
.param cd=2p
.include $ROOT/benches/frontend.inc
ipd j 0 dc 0

.control
set num_threads=1
let core = 10
let photo = 0
repeat 2
  alter ipd dc = $&photo
  op
  * M1, its cascode and the I_b stack, main then dummy
  let c1 = @m.xdut.xopen.xnodes.xtia.xmain.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xnodes.xtia.xmain.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let c2 = @m.xdut.xopen.xnodes.xtia.xmain.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xnodes.xtia.xmain.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let c3 = abs(@m.xdut.xopen.xnodes.xtia.xmain.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xnodes.xtia.xmain.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let c4 = abs(@m.xdut.xopen.xnodes.xtia.xmain.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xnodes.xtia.xmain.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let d1 = @m.xdut.xopen.xnodes.xtia.xdummy.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xnodes.xtia.xdummy.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let d2 = @m.xdut.xopen.xnodes.xtia.xdummy.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xnodes.xtia.xdummy.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let d3 = abs(@m.xdut.xopen.xnodes.xtia.xdummy.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xnodes.xtia.xdummy.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let d4 = abs(@m.xdut.xopen.xnodes.xtia.xdummy.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xnodes.xtia.xdummy.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let core = min(core, min(min(min(c1, c2), min(c3, c4)), min(min(d1, d2), min(d3, d4))))
  echo "at $&photo A: main $&c1 $&c2 $&c3 $&c4 dummy $&d1 $&d2 $&d3 $&d4"
  let photo = 10u
end
let core_sat_mv = core * 1e3
echo "core_sat_mv = $&core_sat_mv"
.endc
.end
