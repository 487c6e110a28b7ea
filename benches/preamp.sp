flash4 preamplifier: gain, overload recovery, reference charge and kick, with latches as load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_latch.spice
.include ../cells/flash4_preamp.spice
.param vdd=1.8
.param k=15
.param vcm=1.1
.param threshold={(k-8)*75m}
.param past=3m
.param small=5m

.csparam threshold={threshold}
.csparam small={small}
.csparam charge_from={k >= 8 ? 40n : 70n}

* supply, clock and bias: the latches' diode, and the preamplifier's own diode of the
* fingers in the sizing, each at 10 uA
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2 mult=2
ibiasp vdd vbnp 10u
xbiasp vbnp vbnp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=16 mult=16

* ideal taps V_k and V_(16-k)
vreft reft 0 {0.8+k*0.6/16}
vrefc refc 0 {0.8+(16-k)*0.6/16}

* input held at the threshold to 20 ns and at -600 mV to 40 ns, then stepped at the falling
* edges of 40, 70, 100 and 130 ns, each step after two periods at one end of the range
vdiff diff 0 dc {threshold} pwl(0 {threshold} 20n {threshold} 20.01n -0.6
+ 40n -0.6 40.01n {threshold+past} 50n {threshold+past} 50.01n 0.6
+ 70n 0.6 70.01n {threshold-past} 80n {threshold-past} 80.01n -0.6
+ 100n -0.6 100.01n {threshold-past} 110n {threshold-past} 110.01n 0.6
+ 130n 0.6 130.01n {threshold+past})
vcm cm 0 {vcm}
einp src_inp cm diff 0 0.5
einn src_inn cm diff 0 -0.5
rinp src_inp inp 200
rinn src_inn inn 200

* the cell of the equaliser way takes clk after tn
* ngspice checks the ports of an instance even inside an .if that is false, so this line
* follows the way of the committed sizing
xdut vdd 0 vbnp inp inn reft refc tp tn flash4_preamp

* latch k on both halves, latches k-1 and k+1 on one half each
* the neighbouring preamplifiers are stood in for by one ideal source, set to the output
* common mode of this preamplifier at balance before the transients
* the outer preamplifier drives only one even latch in the block, and the bench loads it as an inner one
vmid mid 0 1.2
xodd vdd 0 clk vbn tp tn tp tn d_odd flash4_latch
xbelow vdd 0 clk vbn mid mid tp tn d_below flash4_latch
xabove vdd 0 clk vbn tp tn mid mid d_above flash4_latch
cd_odd d_odd 0 10f
cd_below d_below 0 10f
cd_above d_above 0 10f

.control
set num_threads=1

* gain around the threshold, clock low, out to the even thresholds 75 mV either side
let lo = threshold - 80m
let hi = threshold + 80m
dc vdiff $&lo $&hi 2.5m
let out = v(tp) - v(tn)
let from_threshold_mv = (v(src_inp) - v(src_inn) - threshold)*1e3
meas dc balance_mv find from_threshold_mv when out=0
let at_lo = threshold - 37.5m
let at_minus = threshold - 2.5m
let at_plus = threshold + 2.5m
let at_hi = threshold + 37.5m
meas dc out_lo find out at=$&at_lo
meas dc out_minus find out at=$&at_minus
meas dc out_mid find out at=$&threshold
meas dc out_plus find out at=$&at_plus
meas dc out_hi find out at=$&at_hi
let at_even_lo = threshold - 75m
let at_even_hi = threshold + 75m
meas dc out_even_lo find out at=$&at_even_lo
meas dc out_even_hi find out at=$&at_even_hi
let a0 = (out_plus - out_minus)/5m
let a0_lo = (out_mid - out_lo)/37.5m
let a0_hi = (out_hi - out_mid)/37.5m
let a0_even_lo = (out_mid - out_even_lo)/75m
let a0_even_hi = (out_even_hi - out_mid)/75m
print a0 a0_lo a0_hi a0_even_lo a0_even_hi
let common = (v(tp) + v(tn))/2
meas dc common_mode find common at=$&threshold
alter vmid dc = $&common_mode

* recovery steps
* steps of at most 10 ps moved the crossings by under 5 ps at three times the run time
save v(tp) v(tn) v(inp) v(src_inp) v(vdd) v(d_odd) i(vreft) i(vrefc)
tran 10p 145n 0 50p
rusage trantime
let periods = 14.5
let half = v(vdd)[0]/2
let out = v(tp) - v(tn)
print periods

* time from the step to the zero crossing, and how early it comes before the rising edge
* a crossing missing from the period after the step is a failed measure, never a zero
let since_up = (time - 40n)*1e9
let before_up = (45.025n - time)*1e9
meas tran delay_up_ns find since_up when out=0 rise=1 from=40n to=50n
meas tran margin_up_ns find before_up when out=0 rise=1 from=40n to=50n
let since_down = (time - 70n)*1e9
let before_down = (75.025n - time)*1e9
meas tran delay_down_ns find since_down when out=0 fall=1 from=70n to=80n
meas tran margin_down_ns find before_down when out=0 fall=1 from=70n to=80n

* decisions of latch k, read before the edge after the deciding one
meas tran d_up find v(d_odd) at=54.9n
meas tran d_down find v(d_odd) at=84.9n
meas tran d_below find v(d_odd) at=114.9n
meas tran d_above find v(d_odd) at=144.9n
let right_up = d_up gt half
let right_down = d_down lt half
let right_below = d_below lt half
let right_above = d_above gt half
print right_up right_down right_below right_above
let right = right_up*right_down*right_below*right_above
print right

* charge drawn from each tap over the period after the larger step
let drawn_reft = -integ(i(vreft))
let drawn_refc = -integ(i(vrefc))
let charge_to = charge_from + 10n
meas tran reft_start find drawn_reft at=$&charge_from
meas tran reft_end find drawn_reft at=$&charge_to
meas tran refc_start find drawn_refc at=$&charge_from
meas tran refc_end find drawn_refc at=$&charge_to
let charge_reft_fc = (reft_end - reft_start)*1e15
let charge_refc_fc = (refc_end - refc_start)*1e15
print charge_reft_fc charge_refc_fc

* peak deviation at inp over a period held at the threshold and one held at -600 mV
* with the pole way only the latches are clocked, and this is their own kick reaching inp
* through the preamplifier
let held = (time gt 9.5n)*(time lt 19.5n) + (time gt 29.5n)*(time lt 39.5n)
let deviation_mv = abs(v(inp) - v(src_inp))*held*1e3
meas tran kick_mv max deviation_mv from=9.5n to=39.5n

* time constant from a small step around the threshold, clock held low
alter @vclk[pulse] = [ 0 0 5n 50p 50p 4.95n 10n ]
let below = threshold - small
let above = threshold + small
alter @vdiff[pwl] = [ 0 $&below 5n $&below 5.01n $&above ]
tran 10p 20n
let out = v(tp) - v(tn)
meas tran settled_start find out at=4.9n
meas tran settled_end find out at=19.9n
let level = settled_start + 0.632*(settled_end - settled_start)
let since_step = (time - 5n)*1e9
meas tran tau_ns find since_step when out=$&level cross=1 from=5n to=20n
.endc
.end
