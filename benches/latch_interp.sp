flash4 latch: threshold of an interpolating latch at T_2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_latch.spice
.param vdd=1.8
.param cm_a={vdd-0.6} cm_b={vdd-0.6}
.param span_a=345m span_b=-345m

* supply, clock and bias
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2 mult=2

* preamplifier 1 on half a, preamplifier 2 on half b, both moved by the searched input
vshift shift 0 dc 0
btpa src_tpa 0 v={cm_a}+({span_a}+v(shift))/2
btna src_tna 0 v={cm_a}-({span_a}+v(shift))/2
btpb src_tpb 0 v={cm_b}+({span_b}+v(shift))/2
btnb src_tnb 0 v={cm_b}-({span_b}+v(shift))/2
rtpa src_tpa tpa 17k
rtna src_tna tna 17k
rtpb src_tpb tpb 17k
rtnb src_tnb tnb 17k
ctpa tpa 0 40f
ctna tna 0 40f
ctpb tpb 0 40f
ctnb tnb 0 40f

xdut vdd 0 clk vbn tpa tna tpb tnb d flash4_latch
cd d 0 10f

.control
set num_threads=1

* bisection over +-256 mV at both preamplifier outputs, one clock period a step
let steps = 13
let level = 0
let step = 128m
let k = 1
let pause = 9.9n
stop when time > $&pause
tran 10p 130n
while k <= steps
  let half = v(vdd)[length(v(vdd))-1]/2
  if v(d)[length(v(d))-1] > half
    let level = level - step
  else
    let level = level + step
  end
  let step = step/2
  alter vshift dc = $&level
  let k = k + 1
  if k <= steps
    delete all
    let pause = k*10n - 0.1n
    stop when time > $&pause
    resume
  end
end

let threshold_mv = level*1000
print threshold_mv
.endc
.end
