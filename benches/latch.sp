flash4 latch: regeneration delay, charge per edge and simulation time
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_latch.spice
.param vdd=1.8
.param vin=15m
.param vcm={vdd-0.6}
.param hi={vcm+vin/2} lo={vcm-vin/2}

* supply, clock and bias
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2 mult=2

* preamplifier stand-in, input + until 10 ns, - to 20 ns, + to 40 ns, - to 60 ns
vtpa src_tpa 0 pwl(0 {hi} 10n {hi} 10.01n {lo} 20n {lo} 20.01n {hi} 40n {hi} 40.01n {lo})
vtna src_tna 0 pwl(0 {lo} 10n {lo} 10.01n {hi} 20n {hi} 20.01n {lo} 40n {lo} 40.01n {hi})
vtpb src_tpb 0 pwl(0 {hi} 10n {hi} 10.01n {lo} 20n {lo} 20.01n {hi} 40n {hi} 40.01n {lo})
vtnb src_tnb 0 pwl(0 {lo} 10n {lo} 10.01n {hi} 20n {hi} 20.01n {lo} 40n {lo} 40.01n {hi})
rtpa src_tpa pre_tpa 17k
rtna src_tna pre_tna 17k
rtpb src_tpb pre_tpb 17k
rtnb src_tnb pre_tnb 17k
ctpa pre_tpa 0 40f
ctna pre_tna 0 40f
ctpb pre_tpb 0 40f
ctnb pre_tnb 0 40f

* current into each latch input
vsense_tpa pre_tpa tpa 0
vsense_tna pre_tna tna 0
vsense_tpb pre_tpb tpb 0
vsense_tnb pre_tnb tnb 0

xdut vdd 0 clk vbn tpa tna tpb tnb d flash4_latch
cd d 0 10f

.control
set num_threads=1
tran 10p 60n
rusage trantime
let periods = 6
let half = v(vdd)[0]/2
print periods half

* decisions just before the next rising edge
meas tran d15 find v(d) at=24.9n
meas tran d25 find v(d) at=34.9n
meas tran d45 find v(d) at=54.9n

* clock edge to output
meas tran delay15 trig v(clk) val=$&half rise=2 targ v(d) val=$&half td=15n cross=1
meas tran delay25 trig v(clk) val=$&half rise=3 targ v(d) val=$&half td=25n cross=1
meas tran delay45 trig v(clk) val=$&half rise=5 targ v(d) val=$&half td=45n cross=1

* charge drawn by each input and kick on the stand-in, in windows with the input held
foreach node tpa tna tpb tnb
  let charge_{$node} = integ(i(vsense_{$node}))
  foreach edge 30 35 50 55
    let start = $edge*1n - 0.5n
    let stop = $edge*1n + 4.5n
    meas tran q_{$node}_{$edge} find charge_{$node} at=$&start
    meas tran qhi_{$node}_{$edge} max charge_{$node} from=$&start to=$&stop
    meas tran qlo_{$node}_{$edge} min charge_{$node} from=$&start to=$&stop
    meas tran v_{$node}_{$edge} find v($node) at=$&start
    meas tran hi_{$node}_{$edge} max v($node) from=$&start to=$&stop
    meas tran lo_{$node}_{$edge} min v($node) from=$&start to=$&stop
  end
end
.endc
.end
