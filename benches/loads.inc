* pin loads: the rest of 0.5 pF on each output, the kit buffer and 20 fF on rxd
* Each output's 0.5 pF holds the la input (about 0.1 pF) and 10 fF of wire
* inside the receiver; the bench adds the rest. The buffer has a supply of its
* own, so that its current is not counted as the receiver's.
.subckt pin_loads outp outn rxd vdd vss
cp outp vss 0.39p
cn outn vss 0.39p
eload vdd_load vss vdd vss 1
xbuf rxd vss vss vdd_load vdd_load rxd_buf sky130_fd_sc_hd__buf_1
crxd rxd vss 20f
.ends pin_loads
