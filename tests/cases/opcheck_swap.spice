* drain and source listed the other way round, for bagrel opcheck
.subckt opcheck_swap vdd vss in out bias
Xn1 vss in out vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3
Xp1 vdd bias out vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2
.ends opcheck_swap
