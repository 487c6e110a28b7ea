flash4 latch: regeneration delay, charge per edge and simulation time
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_latch.spice
.include ../cells/flash4_preamp.spice
.param vdd=1.8
.param vin=15m

* supply, clock and bias
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2 mult=2

* preamplifier stand-in around the preamplifier's common mode, input + until 10 ns, - to
* 20 ns, + to 40 ns, - to 60 ns
.include ../benches/common/preamp_cm.sp
vsign sign 0 pwl(0 1 10n 1 10.01n -1 20n -1 20.01n 1 40n 1 40.01n -1)
btpa src_tpa 0 v=v(cm)+v(sign)*vin/2
btna src_tna 0 v=v(cm)-v(sign)*vin/2
btpb src_tpb 0 v=v(cm)+v(sign)*vin/2
btnb src_tnb 0 v=v(cm)-v(sign)*vin/2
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
let common_mode = v(cm)[0]
print periods half common_mode

* supply current that clocking adds to that of the settled track phase, with the charge that
* the clock delivers at each rising edge, which a clock buffer would draw from vdd
* the operating point cannot serve as the idle latch, since it leaves q and qb at the same level
meas tran idle avg i(vsup) from=53.5n to=54.9n
meas tran supply avg i(vsup) from=10n to=60n
let delivered = -integ(i(vclk))
foreach edge 15 25 35 45 55
  let start = $edge*1n - 0.25n
  let stop = $edge*1n + 4.75n
  meas tran clk_start_{$edge} find delivered at=$&start
  meas tran clk_stop_{$edge} find delivered at=$&stop
end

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
