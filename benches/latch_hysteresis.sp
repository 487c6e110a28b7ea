flash4 latch: input threshold entered from a previous 1 and from a previous 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_latch.spice
.include ../cells/flash4_preamp.spice
.param vdd=1.8

* supply, clock and bias
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2 mult=2

* preamplifier stand-in around the preamplifier's common mode, differential input set by the search
.include ../benches/common/preamp_cm.sp
vdiff diff 0 dc 0
btpa sa 0 v=v(cm)+v(diff)/2
btna sna 0 v=v(cm)-v(diff)/2
btpb sb 0 v=v(cm)+v(diff)/2
btnb snb 0 v=v(cm)-v(diff)/2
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

* two bisections of 9 steps over +-16 mV, every step entered from a decision at
* 32 mV of one sign, so that a latch that keeps its previous decision shows two thresholds
let steps = 9
let preset = 32m
let period = 0
let pause = 9.9n
stop when time > $&pause
tran 10p 400n
foreach sign 1 -1
  let vin = 0
  let step = 8m
  let k = 1
  while k <= steps
    let level = $sign*preset
    alter vdiff dc = $&level
    delete all
    let period = period + 1
    let pause = (period+1)*10n - 0.1n
    stop when time > $&pause
    resume
    alter vdiff dc = $&vin
    delete all
    let period = period + 1
    let pause = (period+1)*10n - 0.1n
    stop when time > $&pause
    resume
    let half = v(vdd)[length(v(vdd))-1]/2
    let decision = v(d)[length(v(d))-1]
    if decision > half
      let vin = vin - step
    else
      let vin = vin + step
    end
    let step = step/2
    let k = k + 1
  end
  if $sign > 0
    let from_one = vin
  else
    let from_zero = vin
  end
end

let threshold_after_one_mv = from_one*1000
let threshold_after_zero_mv = from_zero*1000
let hysteresis_mv = abs(from_one - from_zero)*1000
print threshold_after_one_mv threshold_after_zero_mv hysteresis_mv
.endc
.end
