* flash4_latch with its ports out of order and a transistor line cut short
.subckt flash4_latch vss vdd clk vbn tpa tna tpb tnb d
X0 dn q vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58
Cw0 clk clkb
.ends
