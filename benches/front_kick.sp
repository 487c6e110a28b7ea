flash4 front end: kick at inp and inn with the input held at threshold k through 200 ohm and the clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_latch.spice
.include ../cells/flash4_preamp.spice
.include ../cells/flash4_ladder.spice
.include ../benches/common/front_end.sp
.param vdd=1.8
.param vcm=1.1
.param k=1
.param threshold={(k-8)*75m}

* supply and clock
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* the reference through its 200 ohm sources and the ladder
vreftop reftop_source 0 1.4
vrefbot refbot_source 0 0.8
rreftop reftop_source reftop 200
rrefbot refbot_source refbot 200
xladder 0 refbot v01 v02 v03 v04 v05 v06 v07 v08 v09 v10 v11 v12 v13 v14 v15 reftop flash4_ladder

* input held at the threshold of the ideal source voltages
vdiff diff 0 {threshold}
vcm cm 0 {vcm}
einp inp_source cm diff 0 0.5
einn inn_source cm diff 0 -0.5
rinp inp_source inp 200
rinn inn_source inn 200
xfront vdd clk inp inn v01 v03 v05 v07 v09 v11 v13 v15
+ d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15 front_end

.control
set num_threads=1

save v(inp) v(inn) v(inp_source) v(inn_source)
tran 10p 60n 0 100p
rusage trantime
let periods = 6
print periods

* the peak is read over the last three of six periods, because after the start from the
* operating point the second and third still lie up to 7% and 2.4% above the settled peak at ss
let deviation_inp = abs(v(inp) - v(inp_source))*1e3
let deviation_inn = abs(v(inn) - v(inn_source))*1e3
meas tran kick_inp_mv max deviation_inp from=30n to=60n
meas tran kick_inn_mv max deviation_inn from=30n to=60n
.endc
.end
