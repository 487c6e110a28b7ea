* stand-in for flash4_latch whose decision holds within sticky of zero input
.param sticky=10m
* the conductance with which d follows next
.param follow=1m
.subckt flash4_latch vdd vss clk vbn tpa tna tpb tnb d
bnext next vss v = ((v(tpa)-v(tna)+v(tpb)-v(tnb))/2 + (v(d) > v(vdd)/2 ? sticky : -sticky) > 0) ? v(vdd) : 0
* d follows next only while clk is high
bhold d vss i = (v(clk) > v(vdd)/2) ? (v(d)-v(next))*follow : 0
chold d vss 10f
rleak d vss 1g
rnext next vss 1g
.ends flash4_latch
