* injector: the cell alone on a bench bias: g_inj, range, pedestal, supply,
* low-pass, noise, capacitance at pd, en low (make injector: four corners)
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_FET.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_RPAR.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_RPAR.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/FET.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_RCOR__cap_RCOR.spice
.option rshunt=1e12
.temp TEMP
.param vdd=VDD
.include ROOT/cells/injector.spice
.param dv=0
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ven en 0 {vdd}
vacq acq 0 0
* bench bias: vb_ib as the bias bank makes it (lvt 30/6 at 20 uA behind
* 10 kohm), vbn an nfet 8/4 diode at 10 uA; 10 Mohm takes vbn to vss with en low
iref ref 0 20u
xref ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=6 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
rref ref vb_ib 10k
* with en low the bias bank takes ref to vdd
rup ref vdd 1e12
cbib vb_ib 0 3.7p
ibn vdd vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
rbn vbn 0 10meg
* vg on vb_ib, as C_int holds it: ac sweeps and noise see vg - vb_ib
vdv vg vb_ib dc {dv} ac 1
vinj inj 0 dc 0.78 ac 0
vped ped 0 0.78
hinj hinj 0 vinj 1
hped hped 0 vped 1
vndum ndum 0 dc 0 ac 1
rndum ndum 0 1k
xdut vg vb_ib acq vss inj ped en vb_ib vbn vddc 0 injector
.control
set num_threads=1
* dark: vg at vb_ib
op
let i_inj_vbib_ua = i(vinj)*1e6
let i_ped_ua = i(vped)*1e6
let i_cell_dark_ua = -i(vddc)*1e6
let ped_rel = i(vped)/i(vinj)
echo "i_inj_vbib_ua = $&i_inj_vbib_ua"
echo "i_ped_ua = $&i_ped_ua"
echo "ped_over_inj = $&ped_rel"
echo "i_cell_dark_ua = $&i_cell_dark_ua"
* transfer
let vtop = vdd - 0.3 - v(vb_ib)
let vcap = vdd - 0.35 - v(vb_ib)
set vtop = "$&vtop"
set vcap = "$&vcap"
save i(vinj) i(vped) i(vddc) @m.xdut.xfo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xco1.msky130_fd_pr__pfet_01v8[id]
dc vdv -0.05 $vtop 1m
let iinj = i(vinj)
let g = deriv(iinj)
let ifine = 2*@m.xdut.xfo1.msky130_fd_pr__pfet_01v8_lvt[id]
let icoarse = 10*@m.xdut.xco1.msky130_fd_pr__pfet_01v8[id]
let ioh = -i(vddc) - i(vinj) - i(vped)
meas dc dv_zero when iinj=0.05u cross=1
meas dc g_0u5 find g when iinj=0.5u cross=1
meas dc g_2u find g when iinj=2u cross=1
meas dc g_5u find g when iinj=5u cross=1
meas dc g_30u find g when iinj=30u cross=1
meas dc g_100u find g when iinj=100u cross=1
meas dc g_105u find g when iinj=105u cross=1
meas dc dv_105u when iinj=105u cross=1
meas dc dv_0u5 when iinj=0.5u cross=1
meas dc ioh_100u find ioh when iinj=100u cross=1
meas dc i_onset find iinj when icoarse=0.1u cross=1
meas dc i_fine_max max ifine
let nlast = length(iinj) - 1
let i_inj_top = iinj[nlast]
let g_top = g[nlast-1]
meas dc g_min_range min g from=$&dv_0u5 to=$&dv_105u
meas dc g_max_range max g from=$&dv_0u5 to=$&dv_105u
let dv_zero_mv = dv_zero*1e3
let g_dark_us = g_2u*1e6
let gr_0u5 = g_0u5/g_2u
let gr_5u = g_5u/g_2u
let gr_30u = g_30u/g_2u
let gr_100u = g_100u/g_2u
let gr_105u = g_105u/g_2u
let vg_margin_mv = ($vcap - dv_105u)*1e3
echo "dv_zero_mv = $&dv_zero_mv"
echo "g_inj_dark_us = $&g_dark_us"
echo "g_rel_0u5 = $&gr_0u5"
echo "g_rel_5u = $&gr_5u"
echo "g_rel_30u = $&gr_30u"
echo "g_rel_100u = $&gr_100u"
echo "g_rel_105u = $&gr_105u"
let gmn = g_min_range/g_2u
let gmx = g_max_range/g_2u
echo "g_rel_min = $&gmn"
echo "g_rel_max = $&gmx"
let dv105 = dv_105u*1e3
echo "dv_105u_mv = $&dv105"
echo "vg_margin_105u_mv = $&vg_margin_mv"
let oh = ioh_100u*1e6
echo "i_cell_over_inj_100u_ua = $&oh"
let ion = i_onset*1e6
echo "coarse_onset_ua = $&ion"
let ifm = i_fine_max*1e6
echo "fine_max_ua = $&ifm"
let itop = i_inj_top*1e6
let gtop = g_top/g_2u
echo "i_inj_at_vdd_less_0v3_ua = $&itop"
echo "g_rel_at_vdd_less_0v3 = $&gtop"
destroy all
save all
* low-pass: ac from vg to I(inj) in the dark
op
let vacqh = v(vdd)
set vh = "$&vacqh"
foreach a 0 1
  if $a = 1
    alter vacq dc = $vh
  end
  op
  ac dec 40 1k 100meg
  let h = mag(i(vinj))
  let hn = h/h[0]
  meas ac f3 when hn=0.7071 fall=1
  meas ac pk max hn
  let f3k = f3/1e3
  echo "lp_f3_khz_acq$a = $&f3k"
  echo "lp_peak_acq$a = $&pk"
  destroy all
end
alter vacq dc = 0
* noise in the dark, 100 kHz to 35 MHz
op
noise v(hinj) vdv dec 20 100k 35meg 1
let n = onoise_total*1e9
echo "noise_inj_na = $&n"
setplot const
noise v(hped) vndum dec 20 100k 35meg 1
let n = onoise_total*1e9
echo "noise_ped_na = $&n"
setplot const
* capacitance at pd, dark and 100 uA: inj driven, current read at 10 MHz
alter vinj ac = 1
alter vdv ac = 0
op
ac lin 1 10meg 10meg
let c = imag(i(vinj))/(2*pi*10e6)*1e15
let c = abs(c)
echo "c_inj_dark_ff = $&c"
destroy all
* en low: the bias bank off, vg preset to vb_ib, pd clamped to vss
alter vinj ac = 0
alter vinj dc = 0
alter vped dc = 0
alter ven dc = 0
alter iref dc = 0
alter ibn dc = 0
alter rup = 1k
op
let i_off = -i(vddc)*1e9
echo "i_cell_en_low_na = $&i_off"
.endc
.end
