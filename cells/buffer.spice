* buffer: PMOS source follower into 0.5 pF, gain ~0.89, pole above 400 MHz
.subckt buffer in out vb_pa vdd vss
* source: 8 fingers of the 10/0.5 bias unit -> 8 x 20 uA nominal (186 uA tt)
xs out vb_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
* follower: body on its source (no body effect, gain ~0.9); L=0.35 lvt min
* for low |VGS| and gate cap; W=60 gives gm ~2.5 mS -> pole > 400 MHz
xf vss in out out sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32
.ends buffer
