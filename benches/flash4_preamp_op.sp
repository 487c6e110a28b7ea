flash4 preamplifier: operating point at balance at the middle threshold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_preamp.spice
.param vdd=1.8

* supply and bias, the preamplifier's own diode of the fingers in the sizing
vsup vdd 0 {vdd}
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=16 mult=16

* inputs and taps at the common mode, where preamplifier 4 and 5 meet
vinp inp 0 1.1
vinn inn 0 1.1
vreft reft 0 1.1
vrefc refc 0 1.1

xdut vdd 0 vbn inp inn reft refc tp tn flash4_preamp
.end
