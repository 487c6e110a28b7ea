opcheck_swap: every terminal held by a source
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include opcheck_swap.spice
.param vdd=1.8

vsup vdd 0 {vdd}
vin in 0 0.71
vbias bias 0 {vdd-0.81}
vout out 0 0.93

xdut vdd 0 in out bias opcheck_swap
.end
