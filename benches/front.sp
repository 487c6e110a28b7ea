flash4 front end: eight preamplifiers and 15 latches on the ladder, and with ideal=1 again on ideal taps, stepped from one end of the range to 3 mV past each threshold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_latch.spice
.include ../cells/flash4_preamp.spice
.include ../cells/flash4_ladder.spice
.include ../benches/common/front_end.sp
.param vdd=1.8
.param vcm=1.1
* the end of the range that each step starts from, and the side of the threshold it ends on
.param start=-600m
.param past=3m
* 1 adds a second run on ideal taps, which the ladder error needs
.param ideal=0

* supply and clock
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* the reference through its 200 ohm sources and the ladder
vreftop reftop_source 0 1.4
vrefbot refbot_source 0 0.8
rreftop reftop_source reftop 200
rrefbot refbot_source refbot 200
xladder 0 refbot v01 v02 v03 v04 v05 v06 v07 v08 v09 v10 v11 v12 v13 v14 v15 reftop flash4_ladder

* ideal taps, held off the odd taps through 1 Tohm until the control block closes them for
* the run on ideal taps. A .if cannot leave them out, because with any .if in the deck ngspice
* fails on the forward references in the kit's resistor and capacitor models.
videal01 ideal01 0 {0.8+1*0.6/16}
rhold01 ideal01 v01 1T
videal03 ideal03 0 {0.8+3*0.6/16}
rhold03 ideal03 v03 1T
videal05 ideal05 0 {0.8+5*0.6/16}
rhold05 ideal05 v05 1T
videal07 ideal07 0 {0.8+7*0.6/16}
rhold07 ideal07 v07 1T
videal09 ideal09 0 {0.8+9*0.6/16}
rhold09 ideal09 v09 1T
videal11 ideal11 0 {0.8+11*0.6/16}
rhold11 ideal11 v11 1T
videal13 ideal13 0 {0.8+13*0.6/16}
rhold13 ideal13 v13 1T
videal15 ideal15 0 {0.8+15*0.6/16}
rhold15 ideal15 v15 1T

* input at one end of the range; the control block writes the steps, one period at the end of
* the range and then a step at the falling edge to 3 mV past the static threshold k of the
* ladder, for k = 1 to 15, each case 20 ns
vdiff diff 0 dc 0 pwl(0 {start} 1n {start})
vcm cm 0 {vcm}
einp inp_source cm diff 0 0.5
einn inn_source cm diff 0 -0.5
rinp inp_source inp 200
rinn inn_source inn 200

xfront vdd clk inp inn v01 v03 v05 v07 v09 v11 v13 v15
+ d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15 front_end

.csparam past={past}
.csparam start={start}
.csparam ideal={ideal}

.control
set num_threads=1

* static junction voltages against the ideal source voltages, clock low
op
let taps = vector(15)
foreach tap 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let index = $tap - 1
  let taps[index] = v(v$tap)
  let junction_mv = (taps[index] - (0.8 + $tap*0.6/16))*1e3
  print junction_mv
end

* static thresholds of the ladder's taps, odd ones from their taps and even ones between them
let shift = vector(15)
foreach k 1 3 5 7 9 11 13 15
  let index = $k - 1
  let other = 15 - $k
  let shift[index] = taps[index] - taps[other] - ($k - 8)*75m
  let tap_threshold_mv = shift[index]*1e3
  print tap_threshold_mv
end
foreach k 2 4 6 8 10 12 14
  let index = $k - 1
  let lower = $k - 2
  let upper = $k
  let shift[index] = (shift[lower] + shift[upper])/2
end
foreach tap 01 03 05 07 09 11 13 15
  let level = v(v$tap)
  alter videal$tap dc = $&level
end

* each case holds the start for a period, steps at the falling edge to past its own
* threshold and goes back after one period
set points = ( 0 $&start )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = $k - 1
  let target = ($k - 8)*75m + shift[index] + past
  let leave = $k*20n
  let reach = leave + 10p
  let hold = leave + 10n
  let back = hold + 10p
  set points = ( $points $&leave $&start $&reach $&target $&hold $&target $&back $&start )
end
alter @vdiff[pwl] = [ $points ]

save v(vdd)
foreach p 1 2 3 4 5 6 7 8
  save v(xfront.tp$p) v(xfront.tn$p)
end
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  save v(d$k)
end

* steps of at most 50 ps moved the errors of cases 1 to 4 at ss by under 2 uV
tran 10p 315n 0 100p
set ladder = $curplot
let half = v(vdd)[0]/2
foreach p 1 2 3 4 5 6 7 8
  let out$p = v(xfront.tp$p) - v(xfront.tn$p)
end

* each case reads the preamplifiers of its latch at its rising edge and the decision one
* period later, under names of its own, so that a failed measure leaves no value of an
* earlier case to be printed again
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let edge = 5n + $k*20n
  let decided = edge + 9.9n
  let below = floor(($k + 1)/2)
  let above = floor($k/2) + 1
  meas tran below$k find out$&below at=$&edge
  meas tran above$k find out$&above at=$&edge
  meas tran decision$k find v(d$k) at=$&decided
end

* the same steps on ideal taps at the ladder's own DC voltages
if ideal = 1
  foreach tap 01 03 05 07 09 11 13 15
    alter rhold$tap = 1m
  end
  tran 10p 315n 0 100p
  set copy = $curplot
  foreach p 1 2 3 4 5 6 7 8
    let out$p = v(xfront.tp$p) - v(xfront.tn$p)
  end
  foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let edge = 5n + $k*20n
    let decided = edge + 9.9n
    let below = floor(($k + 1)/2)
    let above = floor($k/2) + 1
    meas tran below$k find out$&below at=$&edge
    meas tran above$k find out$&above at=$&edge
    meas tran decision$k find v(d$k) at=$&decided
  end
end

* the transient time adds up both runs with ideal=1
rusage trantime
let periods = 31.5
print periods

* the difference is referred to the input over the least A0 of the sizing, which overstates
* it where A0 is higher
let gain = 4
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  if ideal = 1
    let error_mv = abs(({$ladder}.below$k + {$ladder}.above$k - {$copy}.below$k - {$copy}.above$k)/(2*gain))*1e3
    print error_mv
  end
  let correct = ({$ladder}.decision$k gt {$ladder}.half) eq (past gt 0)
  print correct
  if ideal = 1
    let correct_ideal = ({$copy}.decision$k gt {$ladder}.half) eq (past gt 0)
    print correct_ideal
  end
end
.endc
.end
