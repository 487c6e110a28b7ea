flash4 latch: operating point in the track phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_latch.spice
.param vdd=1.8
.param vcm={vdd-0.6}

* supply, clock low and bias
vsup vdd 0 {vdd}
vclk clk 0 0
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2 mult=2

* all four inputs at the common mode
vtpa tpa 0 {vcm}
vtna tna 0 {vcm}
vtpb tpb 0 {vcm}
vtnb tnb 0 {vcm}

* the op has no history, so the memory of the symmetric cell settles at q = qb
xdut vdd 0 clk vbn tpa tna tpb tnb d flash4_latch
.end
