* header: supply switch of the TIA pair and the input clamp for power-down
.subckt header en pd vdd vdd_tia vss

* en buffer, three stages into the switch's ~1.5 pF gate
* hvt PMOS in the logic and the switch: 0.006 nA/um off at fast against
* 44 nA/um for pfet_01v8 at L = 0.15 (.op of single devices)
xb1p en_b1 en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n en_b1 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p en_b2 en_b1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2n en_b2 en_b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb3p off en_b2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xb3n off en_b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* switch, on while en is high
* 1000/0.15 hvt: 3.8 ohm at tt, 5.0 ohm at slow, 3.4 ohm at fast. It drops
* 4.8 mV at the pair's 1.27 mA (tt) and 5.6 mV at 1.63 mA (fast), .op of the
* schematic front end. The I_b sources sit below it with their gates made
* from vdd, so I_b falls ~3 % and out_m rises 6 to 8 mV.
* 100 fingers of 10 um
xsw vdd_tia off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1000 l=0.15 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58

* input clamp, on while en is low
* Holds pd near vss, so ambient photocurrent comes from vss through it and
* not through forward-biased drains on pd and vdd_tia. 2/0.15 holds pd at
* -38 to -57 mV at 100 uA (supply_off, four corners, schematic) and adds
* 1.3 to 1.6 fF to pd while off.
xcl pd off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends header
