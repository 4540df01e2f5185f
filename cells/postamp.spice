* postamp: PMOS-input differential post-amplifier, gain ~3.2, resistor loads
.subckt postamp inp inn outp outn vb_pa vdd vss
* tail: 16 fingers of the 10/0.5 bias unit -> 16 x 20 uA nominal (343 uA tt with CLM)
xt cs vb_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16
+ ad=23.2 as=26.1 pd=164.64 ps=185.22
* pair: wide for gm/Id ~14 at 170 uA, keeping drains low (0.27 V tt);
* L=0.5 (above lvt min 0.35) raises |Vth| so the pair stays saturated at fast,
* body at vdd for the same reason; 24 fingers of 10 um
* outp is the drain of the inn device, so outp - outn follows inp - inn
x1 outn inp cs vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24
+ ad=34.8 as=37.7 pd=246.96 ps=267.54
x2 outp inn cs vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24
+ ad=34.8 as=37.7 pd=246.96 ps=267.54
* loads: ~1.57 kohm tt (head + 325 ohm/sq body), sets gain and output CM
xr1 outn vss vss sky130_fd_pr__res_high_po w=1.41 l=5.75
xr2 outp vss vss sky130_fd_pr__res_high_po w=1.41 l=5.75
.ends postamp
