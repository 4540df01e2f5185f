* bench reference mirror: nfet_01v8 pair, sinks from iref what is forced into iin
.subckt bench_mirror iin iref vss
xmd iin iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo iref iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_mirror
