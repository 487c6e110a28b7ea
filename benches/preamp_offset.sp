flash4 preamplifier: input offset at threshold 15, and the output common-mode difference of two neighbours at threshold 14
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_preamp.spice
.param vdd=1.8
.param vcm=1.1

* supply and the preamplifiers' own diode of the fingers in the sizing
vsup vdd 0 {vdd}
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=16 mult=16

* ideal taps of preamplifier 8 (threshold 15) and preamplifier 7 (threshold 13)
vreft8 reft8 0 {0.8+15*0.6/16}
vrefc8 refc8 0 {0.8+1*0.6/16}
vreft7 reft7 0 {0.8+13*0.6/16}
vrefc7 refc7 0 {0.8+3*0.6/16}

vdiff diff 0 0
vcm cm 0 {vcm}
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

xp8 vdd 0 vbn inp inn reft8 refc8 tp8 tn8 flash4_preamp
xp7 vdd 0 vbn inp inn reft7 refc7 tp7 tn7 flash4_preamp

.control
set num_threads=1
dc vdiff 0.4 0.6 0.5m
let out8 = v(tp8) - v(tn8)
meas dc balance find v(diff) when out8=0
let balance_mv = (balance - 0.525)*1e3
print balance_mv

* the even latch between them sees both output common modes at threshold 14
let common8 = (v(tp8) + v(tn8))/2
let common7 = (v(tp7) + v(tn7))/2
meas dc at14_8 find common8 at=0.45
meas dc at14_7 find common7 at=0.45
let cm_difference_mv = (at14_8 - at14_7)*1e3
print cm_difference_mv
.endc
.end
