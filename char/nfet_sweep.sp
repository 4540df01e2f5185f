* nfet_01v8 at M1's current density: g_m/I_D, V_A, C_gs, C_gd against L and V_DS
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice PROCESS
.temp TEMP
.param length=0.15 vds=0.5
vd d 0 {vds}
vg g 0 dc 0.7 ac 1
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l={length} ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
* 7.5 uA/um: M1's ~0.6 mA in 80 um
let target = 75u
foreach length 0.15 0.25 0.5 1.0
  foreach vds 0.25 0.5
    alterparam length = $length
    alterparam vds = $vds
    reset
    save @m.x1.msky130_fd_pr__nfet_01v8[gm] @m.x1.msky130_fd_pr__nfet_01v8[gds] vd#branch vg#branch
    dc vg 0.3 1.3 2m
    let id = -i(vd)
    meas dc vgs when id=target
    meas dc gm find @m.x1.msky130_fd_pr__nfet_01v8[gm] at=vgs
    meas dc gds find @m.x1.msky130_fd_pr__nfet_01v8[gds] at=vgs
    let gm_id = gm / target
    let va = target / gds
    let a_i = gm / gds
    echo "row L=$length VDS=$vds VGS=$&vgs gm/Id=$&gm_id VA=$&va gm/gds=$&a_i"
    alter vg dc = vgs
    ac lin 1 1meg 1meg
    * drain on an ac ground: its current is C_gd alone, the gate's is C_gg
    let cgd = imag(i(vd)) / (2 * pi * 1e6)
    let cgg = -imag(i(vg)) / (2 * pi * 1e6)
    let cgs = cgg - cgd
    let cgs_ff = cgs * 1e15 / 10
    let cgd_ff = cgd * 1e15 / 10
    echo "cap L=$length VDS=$vds Cgs_fF/um=$&cgs_ff Cgd_fF/um=$&cgd_ff"
  end
end
.endc
.end
