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
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 m=2 mult=2

* preamplifier stand-in, input + until 10 ns, - to 20 ns, + to 40 ns, - to 60 ns
vtpa sa 0 pwl(0 {hi} 10n {hi} 10.01n {lo} 20n {lo} 20.01n {hi} 40n {hi} 40.01n {lo})
vtna sna 0 pwl(0 {lo} 10n {lo} 10.01n {hi} 20n {hi} 20.01n {lo} 40n {lo} 40.01n {hi})
vtpb sb 0 pwl(0 {hi} 10n {hi} 10.01n {lo} 20n {lo} 20.01n {hi} 40n {hi} 40.01n {lo})
vtnb snb 0 pwl(0 {lo} 10n {lo} 10.01n {hi} 20n {hi} 20.01n {lo} 40n {lo} 40.01n {hi})
rtpa sa tpa 17k
rtna sna tna 17k
rtpb sb tpb 17k
rtnb snb tnb 17k
ctpa tpa 0 40f
ctna tna 0 40f
ctpb tpb 0 40f
ctnb tnb 0 40f

xdut vdd 0 clk vbn tpa tna tpb tnb d flash4_latch
cd d 0 10f

.control
set num_threads=1
tran 2p 60n
let half = v(vdd)[0]/2

* decisions just before the next rising edge
meas tran d15 find v(d) at=24.9n
meas tran d25 find v(d) at=34.9n
meas tran d45 find v(d) at=54.9n
echo "expected d15 0 d25 1 d45 0, with threshold" $&half

* clock edge to output
meas tran delay15 trig v(clk) val=$&half rise=2 targ v(d) val=$&half td=15n cross=1
meas tran delay25 trig v(clk) val=$&half rise=3 targ v(d) val=$&half td=25n cross=1
meas tran delay45 trig v(clk) val=$&half rise=5 targ v(d) val=$&half td=45n cross=1

* charge per edge, windows with the input held
foreach src vtpa vtna vtpb vtnb
  meas tran q_{$src}_f30 integ i($src) from=29.5n to=34.5n
  meas tran q_{$src}_r35 integ i($src) from=34.5n to=39.5n
  meas tran q_{$src}_f50 integ i($src) from=49.5n to=54.5n
  meas tran q_{$src}_r55 integ i($src) from=54.5n to=59.5n
end

rusage all
.endc
.end
