* stand-in for flash4_latch that decides on its input as it was a set lead before each rising edge
* of the benches' clock, lead_up after a 0 and lead_down after a 1, and decides wrong with wrong=1
.param lead_up=1n
.param lead_down=1n
.param wrong=0
.subckt flash4_latch vdd vss clk vbn tpa tna tpb tnb d
.param edge=5.025n period=10n capture=0.5n

* sampler frozen from the lead before each edge to capture after it
* The pulse corners are breakpoints, so the input is taken at the lead itself.
vup frozen_up vss pulse(0 1 {edge+period-lead_up} 0.1p 0.1p {lead_up+capture} {period})
vdown frozen_down vss pulse(0 1 {edge+period-lead_down} 0.1p 0.1p {lead_down+capture} {period})
bfrozen frozen vss v = (v(d) > v(vdd)/2) ? v(frozen_down) : v(frozen_up)
bheld held vss i = (v(frozen) > 0.5) ? 0 : (v(held) - (v(tpa)-v(tna)+v(tpb)-v(tnb))/2)*1m
cheld held vss 1f
rheld held vss 1g

* sign of the held input to d within capture after each edge
vcapture capture vss pulse(0 1 {edge} 0.1p 0.1p {capture} {period})
bnext next vss v = ((v(held) > 0) == (wrong < 0.5)) ? v(vdd) : 0
bd d vss i = (v(clk) > v(vdd)/2 && v(capture) > 0.5 && v(frozen) > 0.5) ? (v(d)-v(next))*1m : 0
cd d vss 10f
rd d vss 1g
rnext next vss 1g
.ends flash4_latch
