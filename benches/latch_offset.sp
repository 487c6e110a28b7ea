flash4 latch: input-referred offset by clocked bisection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_latch.spice
.include ../cells/flash4_preamp.spice
.param vdd=1.8

* supply, clock and bias
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2 mult=2

* preamplifier stand-in around the preamplifier's common mode, differential input set by the
* bisection; spread adds +spread across half a and -spread across half b, as at an even
* threshold, where the input is 75 mV from the threshold of each neighbouring preamplifier
.include ../benches/common/preamp_cm.sp
.param spread=0
* the longest time step; the mismatch samples take 50p, which left the sigma of 40 samples
* within 0.3% of that with 10p
.param maxstep=10p
.csparam maxstep={maxstep}
vdiff diff 0 dc 0
btpa src_tpa 0 v=v(cm)+(v(diff)+spread)/2
btna src_tna 0 v=v(cm)-(v(diff)+spread)/2
btpb src_tpb 0 v=v(cm)+(v(diff)-spread)/2
btnb src_tnb 0 v=v(cm)-(v(diff)-spread)/2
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

* one step a clock period, the input changed just before each falling edge
let steps = 11
let window = 64m
let vin = 0
let step = window/2
let ones = 0
let zeros = 0
let k = 1
* the first period starts from the operating point, from which the extracted latch can decide
* against the input, so the search reads its first decision one period later
let pause = 19.9n
stop when time > $&pause
tran 10p 160n 0 $&maxstep
while k <= steps
  let half = v(vdd)[length(v(vdd))-1]/2
  let decision = v(d)[length(v(d))-1]
  if decision > half
    let vin = vin - step
    let ones = ones + 1
  else
    let vin = vin + step
    let zeros = zeros + 1
  end
  let step = step/2
  alter vdiff dc = $&vin
  let k = k + 1
  if k <= steps
    delete all
    let pause = (k+1)*10n - 0.1n
    stop when time > $&pause
    resume
  end
end

* confirm at the margin either side, each entered from the opposite decision
let margin = 3m
let confirmed = 1
foreach side -1 1
  let level = vin + $side*window/2
  alter vdiff dc = $&level
  delete all
  let pause = (k+1)*10n - 0.1n
  stop when time > $&pause
  resume
  let k = k + 1
  let level = vin - $side*margin
  alter vdiff dc = $&level
  delete all
  let pause = (k+1)*10n - 0.1n
  stop when time > $&pause
  resume
  let k = k + 1
  let half = v(vdd)[length(v(vdd))-1]/2
  let said = v(d)[length(v(d))-1] gt half
  let wanted = $side lt 0
  if said ne wanted
    let confirmed = 0
  end
end

* a search that saw only one decision did not bracket the offset and prints no figure,
* so that a run pinned at the window edge counts as unmeasured and not as a small spread
* a latch that keeps its previous decision past the margin prints 1000 mV, beyond every limit
if ones > 0 and zeros > 0
  if confirmed > 0
    let offset_mv = vin*1000
  else
    echo "previous decision held at the confirmation margin"
    let offset_mv = 1000
  end
  print offset_mv
else
  echo "offset not bracketed within +-64 mV"
end
.endc
.end
