flash4 latch: track lead after a full overload of the previous period
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_latch.spice
.include ../cells/flash4_preamp.spice
.param vdd=1.8

* output pole of the preamplifier with its latches, and A0 x 3 mV left at the edge for A0 of 3.3
.param tau=0.65n
.param residue={3.3*3m}
.csparam residue_v={residue}
.csparam tau_ns={tau/1n}

* supply, clock and bias
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2 mult=2

* preamplifier stand-in around the preamplifier's common mode
* the difference holds the overload swing of a resistive load at that common mode, 2 (vdd - cm),
* until it recovers to the residue of sign v(sign) and crosses zero at v(cross) ns
.include ../benches/common/preamp_cm.sp
vcross cross 0 dc 1e6
vsign sign 0 dc 1
bdiff diff 0 v=v(sign)*max(residue*(1-exp(min((v(cross)*1n-time)/tau, 50))), -2*(v(vdd)-v(cm)))
btp src_tp 0 v=v(cm)+v(diff)/2
btn src_tn 0 v=v(cm)-v(diff)/2

* the 6 kOhm stand for the load resistors, so the charge that the input devices take up moves the
* inputs as it would move the preamplifier's outputs; tau already holds the output pole
rtp src_tp tp 6k
rtn src_tn tn 6k

* odd latch, both halves on one preamplifier
xdut vdd 0 clk vbn tp tn tp tn d flash4_latch
cd d 0 10f

.control
set num_threads=1

* bisection of the lead for each sign, 20 ps steps in 0 to 5.12 ns; a search right at every step is
* tried at zero lead, and one never right is tried at 5.12 ns, where wrong prints 5.14 ns
let lmax = 5.12
let steps = 8
let lead_step = lmax/2^steps
let far = 1e6

* two periods an evaluation; the overload starts 1.5 ns after the previous decision, while the latch
* is isolated, and covers the next edge, so an overload starts before the previous decision is read
* and the two searches take turns
let first_edge = 25.025
let onset_after = 1.5
let read_after = 9.9
foreach s up down
  let lo_{$s} = 0
  let hi_{$s} = lmax
  let n_{$s} = 0
  let seen_right_{$s} = 0
  let seen_wrong_{$s} = 0
  let done_{$s} = 0
  let found_{$s} = 0
  let test_{$s} = lmax/2
end
let level_up = 1
let level_down = -1
let high_up = 1
let high_down = 0

let k = 1
let edge = first_edge
let now_up = 1
let level = 1
alter vsign dc = $&level
let crossing = edge - test_up
alter vcross dc = $&crossing
let pause = (edge + onset_after)*1n
stop when time > $&pause
tran 10p 376n

while k <= 20
  if now_up
    set now = up
    set other = down
  else
    set now = down
    set other = up
  end
  * overload of the next evaluation
  let holds = done_{$other}
  if holds
    set then = $now
  else
    set then = $other
  end
  let level = level_{$then}
  let then_up = level gt 0
  alter vsign dc = $&level
  alter vcross dc = $&far

  * decision of this evaluation
  delete all
  let pause = (edge + read_after)*1n
  stop when time > $&pause
  resume
  let half = v(vdd)[length(v(vdd))-1]/2
  let high = v(d)[length(v(d))-1] gt half
  let right = high eq high_{$now}
  let tested = test_{$now}
  echo "evaluation $&k, $now at a lead of $&tested ns: right $&right"
  let holds = n_{$now} lt steps
  if holds
    if right
      let hi_{$now} = test_{$now}
      let seen_right_{$now} = 1
    else
      let lo_{$now} = test_{$now}
      let seen_wrong_{$now} = 1
    end
    let n_{$now} = n_{$now} + 1
    let holds = n_{$now} eq steps and seen_right_{$now} and seen_wrong_{$now}
    if holds
      let found_{$now} = hi_{$now}
      let done_{$now} = 1
    end
  else
    let holds = seen_right_{$now}
    if holds
      if right
        let found_{$now} = 0
      else
        let found_{$now} = hi_{$now}
      end
    else
      if right
        let found_{$now} = lmax
      else
        let found_{$now} = lmax + lead_step
        echo "lead_$now not bracketed: wrong even at the top of the range, $&lmax ns"
      end
    end
    let n_{$now} = n_{$now} + 1
    let done_{$now} = 1
  end
  let holds = done_{$then}
  if holds
    break
  end

  * crossing of the next evaluation
  let holds = n_{$then} lt steps
  if holds
    let test_{$then} = (lo_{$then} + hi_{$then})/2
  else
    let holds = seen_right_{$then}
    if holds
      let test_{$then} = 0
    else
      let test_{$then} = lmax
    end
  end
  let k = k + 1
  let edge = edge + 20
  let now_up = then_up
  let crossing = edge - test_{$then}
  alter vcross dc = $&crossing
  delete all
  let pause = (edge + onset_after)*1n
  stop when time > $&pause
  resume
end

* shortest overload, at the top of the range
let overload_v = 2*(v(vdd)[0] - v(cm)[0])
let recovery_ns = tau_ns*ln((overload_v + residue_v)/residue_v)
let shortest_overload_ns = 20 - onset_after - lmax - recovery_ns
let periods = time[length(time)-1]/10n
print overload_v recovery_ns periods
if shortest_overload_ns < 10
  echo "overload shorter than one clock period at the top of the range: $&shortest_overload_ns ns"
else
  if done_up and done_down
    let lead_up_ns = found_up
    let lead_down_ns = found_down
    if found_up > found_down
      let lead_ns = found_up
    else
      let lead_ns = found_down
    end
    print lead_up_ns lead_down_ns lead_ns
  else
    echo "search unfinished after $&k evaluations"
  end
end
.endc
.end
