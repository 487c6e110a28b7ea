flash4 front end: the ladder against ideal taps, eight preamplifiers and 15 latches, stepped from one end of the range to 3 mV past each threshold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_latch.spice
.include ../cells/flash4_preamp.spice
.include ../cells/flash4_ladder.spice
.param vdd=1.8
.param vcm=1.1
* the end of the range that each step starts from, and the side of the threshold it ends on
.param start=-600m
.param past=3m

* supply and clock
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* the reference through its 200 ohm sources and the ladder, and the ideal taps that the
* control block sets to the ladder's own DC voltages
vreftop reftop_source 0 1.4
vrefbot refbot_source 0 0.8
rreftop reftop_source reftop 200
rrefbot refbot_source refbot 200
xladder 0 refbot v01 v02 v03 v04 v05 v06 v07 v08 v09 v10 v11 v12 v13 v14 v15 reftop flash4_ladder
videal01 ideal01 0 {0.8+1*0.6/16}
videal03 ideal03 0 {0.8+3*0.6/16}
videal05 ideal05 0 {0.8+5*0.6/16}
videal07 ideal07 0 {0.8+7*0.6/16}
videal09 ideal09 0 {0.8+9*0.6/16}
videal11 ideal11 0 {0.8+11*0.6/16}
videal13 ideal13 0 {0.8+13*0.6/16}
videal15 ideal15 0 {0.8+15*0.6/16}

* input at one end of the range; the control block writes the steps, one period at the end of
* the range and then a step at the falling edge to 3 mV past the static threshold k of the
* ladder, for k = 1 to 15, each case 20 ns
vdiff diff 0 dc 0 pwl(0 {start} 1n {start})
vcm cm 0 {vcm}

* the two front ends, each with its own input sources through 200 ohm and its own bias
einp_l inp_l_source cm diff 0 0.5
einn_l inn_l_source cm diff 0 -0.5
rinp_l inp_l_source inp_l 200
rinn_l inn_l_source inn_l 200
ibias_l vdd vbn_l 10u
xbias_l vbn_l vbn_l 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2 mult=2
ibiasp_l vdd vbnp_l 10u
xbiasp_l vbnp_l vbnp_l 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=16 mult=16
einp_i inp_i_source cm diff 0 0.5
einn_i inn_i_source cm diff 0 -0.5
rinp_i inp_i_source inp_i 200
rinn_i inn_i_source inn_i 200
ibias_i vdd vbn_i 10u
xbias_i vbn_i vbn_i 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2 mult=2
ibiasp_i vdd vbnp_i 10u
xbiasp_i vbnp_i vbnp_i 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=16 mult=16

* preamplifier p serves threshold 2p-1 on taps V_(2p-1) and V_(17-2p)
xpre1_l vdd 0 vbnp_l inp_l inn_l v01 v15 tp1_l tn1_l flash4_preamp
xpre2_l vdd 0 vbnp_l inp_l inn_l v03 v13 tp2_l tn2_l flash4_preamp
xpre3_l vdd 0 vbnp_l inp_l inn_l v05 v11 tp3_l tn3_l flash4_preamp
xpre4_l vdd 0 vbnp_l inp_l inn_l v07 v09 tp4_l tn4_l flash4_preamp
xpre5_l vdd 0 vbnp_l inp_l inn_l v09 v07 tp5_l tn5_l flash4_preamp
xpre6_l vdd 0 vbnp_l inp_l inn_l v11 v05 tp6_l tn6_l flash4_preamp
xpre7_l vdd 0 vbnp_l inp_l inn_l v13 v03 tp7_l tn7_l flash4_preamp
xpre8_l vdd 0 vbnp_l inp_l inn_l v15 v01 tp8_l tn8_l flash4_preamp
xpre1_i vdd 0 vbnp_i inp_i inn_i ideal01 ideal15 tp1_i tn1_i flash4_preamp
xpre2_i vdd 0 vbnp_i inp_i inn_i ideal03 ideal13 tp2_i tn2_i flash4_preamp
xpre3_i vdd 0 vbnp_i inp_i inn_i ideal05 ideal11 tp3_i tn3_i flash4_preamp
xpre4_i vdd 0 vbnp_i inp_i inn_i ideal07 ideal09 tp4_i tn4_i flash4_preamp
xpre5_i vdd 0 vbnp_i inp_i inn_i ideal09 ideal07 tp5_i tn5_i flash4_preamp
xpre6_i vdd 0 vbnp_i inp_i inn_i ideal11 ideal05 tp6_i tn6_i flash4_preamp
xpre7_i vdd 0 vbnp_i inp_i inn_i ideal13 ideal03 tp7_i tn7_i flash4_preamp
xpre8_i vdd 0 vbnp_i inp_i inn_i ideal15 ideal01 tp8_i tn8_i flash4_preamp

* odd latch 2p-1 on preamplifier p, even latch 2p between preamplifiers p and p+1
xlatch01_l vdd 0 clk vbn_l tp1_l tn1_l tp1_l tn1_l d01_l flash4_latch
cd01_l d01_l 0 10f
xlatch02_l vdd 0 clk vbn_l tp1_l tn1_l tp2_l tn2_l d02_l flash4_latch
cd02_l d02_l 0 10f
xlatch03_l vdd 0 clk vbn_l tp2_l tn2_l tp2_l tn2_l d03_l flash4_latch
cd03_l d03_l 0 10f
xlatch04_l vdd 0 clk vbn_l tp2_l tn2_l tp3_l tn3_l d04_l flash4_latch
cd04_l d04_l 0 10f
xlatch05_l vdd 0 clk vbn_l tp3_l tn3_l tp3_l tn3_l d05_l flash4_latch
cd05_l d05_l 0 10f
xlatch06_l vdd 0 clk vbn_l tp3_l tn3_l tp4_l tn4_l d06_l flash4_latch
cd06_l d06_l 0 10f
xlatch07_l vdd 0 clk vbn_l tp4_l tn4_l tp4_l tn4_l d07_l flash4_latch
cd07_l d07_l 0 10f
xlatch08_l vdd 0 clk vbn_l tp4_l tn4_l tp5_l tn5_l d08_l flash4_latch
cd08_l d08_l 0 10f
xlatch09_l vdd 0 clk vbn_l tp5_l tn5_l tp5_l tn5_l d09_l flash4_latch
cd09_l d09_l 0 10f
xlatch10_l vdd 0 clk vbn_l tp5_l tn5_l tp6_l tn6_l d10_l flash4_latch
cd10_l d10_l 0 10f
xlatch11_l vdd 0 clk vbn_l tp6_l tn6_l tp6_l tn6_l d11_l flash4_latch
cd11_l d11_l 0 10f
xlatch12_l vdd 0 clk vbn_l tp6_l tn6_l tp7_l tn7_l d12_l flash4_latch
cd12_l d12_l 0 10f
xlatch13_l vdd 0 clk vbn_l tp7_l tn7_l tp7_l tn7_l d13_l flash4_latch
cd13_l d13_l 0 10f
xlatch14_l vdd 0 clk vbn_l tp7_l tn7_l tp8_l tn8_l d14_l flash4_latch
cd14_l d14_l 0 10f
xlatch15_l vdd 0 clk vbn_l tp8_l tn8_l tp8_l tn8_l d15_l flash4_latch
cd15_l d15_l 0 10f
xlatch01_i vdd 0 clk vbn_i tp1_i tn1_i tp1_i tn1_i d01_i flash4_latch
cd01_i d01_i 0 10f
xlatch02_i vdd 0 clk vbn_i tp1_i tn1_i tp2_i tn2_i d02_i flash4_latch
cd02_i d02_i 0 10f
xlatch03_i vdd 0 clk vbn_i tp2_i tn2_i tp2_i tn2_i d03_i flash4_latch
cd03_i d03_i 0 10f
xlatch04_i vdd 0 clk vbn_i tp2_i tn2_i tp3_i tn3_i d04_i flash4_latch
cd04_i d04_i 0 10f
xlatch05_i vdd 0 clk vbn_i tp3_i tn3_i tp3_i tn3_i d05_i flash4_latch
cd05_i d05_i 0 10f
xlatch06_i vdd 0 clk vbn_i tp3_i tn3_i tp4_i tn4_i d06_i flash4_latch
cd06_i d06_i 0 10f
xlatch07_i vdd 0 clk vbn_i tp4_i tn4_i tp4_i tn4_i d07_i flash4_latch
cd07_i d07_i 0 10f
xlatch08_i vdd 0 clk vbn_i tp4_i tn4_i tp5_i tn5_i d08_i flash4_latch
cd08_i d08_i 0 10f
xlatch09_i vdd 0 clk vbn_i tp5_i tn5_i tp5_i tn5_i d09_i flash4_latch
cd09_i d09_i 0 10f
xlatch10_i vdd 0 clk vbn_i tp5_i tn5_i tp6_i tn6_i d10_i flash4_latch
cd10_i d10_i 0 10f
xlatch11_i vdd 0 clk vbn_i tp6_i tn6_i tp6_i tn6_i d11_i flash4_latch
cd11_i d11_i 0 10f
xlatch12_i vdd 0 clk vbn_i tp6_i tn6_i tp7_i tn7_i d12_i flash4_latch
cd12_i d12_i 0 10f
xlatch13_i vdd 0 clk vbn_i tp7_i tn7_i tp7_i tn7_i d13_i flash4_latch
cd13_i d13_i 0 10f
xlatch14_i vdd 0 clk vbn_i tp7_i tn7_i tp8_i tn8_i d14_i flash4_latch
cd14_i d14_i 0 10f
xlatch15_i vdd 0 clk vbn_i tp8_i tn8_i tp8_i tn8_i d15_i flash4_latch
cd15_i d15_i 0 10f

.csparam past={past}
.csparam start={start}

.control
set num_threads=1

* static junction voltages against the ideal source voltages, clock low, and the static
* thresholds of the ladder's taps, odd ones from their taps and even ones between them;
* the ideal taps then take the ladder's own voltages
op
let junction_mv = (v(v01) - (0.8 + 1*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v02) - (0.8 + 2*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v03) - (0.8 + 3*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v04) - (0.8 + 4*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v05) - (0.8 + 5*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v06) - (0.8 + 6*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v07) - (0.8 + 7*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v08) - (0.8 + 8*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v09) - (0.8 + 9*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v10) - (0.8 + 10*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v11) - (0.8 + 11*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v12) - (0.8 + 12*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v13) - (0.8 + 13*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v14) - (0.8 + 14*0.6/16))*1e3
print junction_mv
let junction_mv = (v(v15) - (0.8 + 15*0.6/16))*1e3
print junction_mv
let shift1 = v(v01) - v(v15) - (-7*75m)
let tap_threshold_mv = shift1*1e3
print tap_threshold_mv
let shift3 = v(v03) - v(v13) - (-5*75m)
let tap_threshold_mv = shift3*1e3
print tap_threshold_mv
let shift5 = v(v05) - v(v11) - (-3*75m)
let tap_threshold_mv = shift5*1e3
print tap_threshold_mv
let shift7 = v(v07) - v(v09) - (-1*75m)
let tap_threshold_mv = shift7*1e3
print tap_threshold_mv
let shift9 = v(v09) - v(v07) - (1*75m)
let tap_threshold_mv = shift9*1e3
print tap_threshold_mv
let shift11 = v(v11) - v(v05) - (3*75m)
let tap_threshold_mv = shift11*1e3
print tap_threshold_mv
let shift13 = v(v13) - v(v03) - (5*75m)
let tap_threshold_mv = shift13*1e3
print tap_threshold_mv
let shift15 = v(v15) - v(v01) - (7*75m)
let tap_threshold_mv = shift15*1e3
print tap_threshold_mv
let shift2 = (shift1 + shift3)/2
let shift4 = (shift3 + shift5)/2
let shift6 = (shift5 + shift7)/2
let shift8 = (shift7 + shift9)/2
let shift10 = (shift9 + shift11)/2
let shift12 = (shift11 + shift13)/2
let shift14 = (shift13 + shift15)/2
let tap = v(v01)
alter videal01 dc = $&tap
let tap = v(v03)
alter videal03 dc = $&tap
let tap = v(v05)
alter videal05 dc = $&tap
let tap = v(v07)
alter videal07 dc = $&tap
let tap = v(v09)
alter videal09 dc = $&tap
let tap = v(v11)
alter videal11 dc = $&tap
let tap = v(v13)
alter videal13 dc = $&tap
let tap = v(v15)
alter videal15 dc = $&tap
let target1 = -7*75m + shift1 + past
let target2 = -6*75m + shift2 + past
let target3 = -5*75m + shift3 + past
let target4 = -4*75m + shift4 + past
let target5 = -3*75m + shift5 + past
let target6 = -2*75m + shift6 + past
let target7 = -1*75m + shift7 + past
let target8 = 0*75m + shift8 + past
let target9 = 1*75m + shift9 + past
let target10 = 2*75m + shift10 + past
let target11 = 3*75m + shift11 + past
let target12 = 4*75m + shift12 + past
let target13 = 5*75m + shift13 + past
let target14 = 6*75m + shift14 + past
let target15 = 7*75m + shift15 + past
alter @vdiff[pwl] = [ 0 $&start 20n $&start 20.01n $&target1 30n $&target1 30.01n $&start 40n $&start 40.01n $&target2 50n $&target2 50.01n $&start 60n $&start 60.01n $&target3 70n $&target3 70.01n $&start 80n $&start 80.01n $&target4 90n $&target4 90.01n $&start 100n $&start 100.01n $&target5 110n $&target5 110.01n $&start 120n $&start 120.01n $&target6 130n $&target6 130.01n $&start 140n $&start 140.01n $&target7 150n $&target7 150.01n $&start 160n $&start 160.01n $&target8 170n $&target8 170.01n $&start 180n $&start 180.01n $&target9 190n $&target9 190.01n $&start 200n $&start 200.01n $&target10 210n $&target10 210.01n $&start 220n $&start 220.01n $&target11 230n $&target11 230.01n $&start 240n $&start 240.01n $&target12 250n $&target12 250.01n $&start 260n $&start 260.01n $&target13 270n $&target13 270.01n $&start 280n $&start 280.01n $&target14 290n $&target14 290.01n $&start 300n $&start 300.01n $&target15 310n $&target15 310.01n $&start ]

* the steps; each case reads both front ends at its rising edge and the decisions of its own
* latch one period later
save v(vdd) v(tp1_l) v(tn1_l) v(tp1_i) v(tn1_i) v(tp2_l) v(tn2_l) v(tp2_i) v(tn2_i) v(tp3_l) v(tn3_l) v(tp3_i) v(tn3_i) v(tp4_l) v(tn4_l) v(tp4_i) v(tn4_i) v(tp5_l) v(tn5_l) v(tp5_i) v(tn5_i) v(tp6_l) v(tn6_l) v(tp6_i) v(tn6_i) v(tp7_l) v(tn7_l) v(tp7_i) v(tn7_i) v(tp8_l) v(tn8_l) v(tp8_i) v(tn8_i) v(d01_l) v(d02_l) v(d03_l) v(d04_l) v(d05_l) v(d06_l) v(d07_l) v(d08_l) v(d09_l) v(d10_l) v(d11_l) v(d12_l) v(d13_l) v(d14_l) v(d15_l) v(d01_i) v(d02_i) v(d03_i) v(d04_i) v(d05_i) v(d06_i) v(d07_i) v(d08_i) v(d09_i) v(d10_i) v(d11_i) v(d12_i) v(d13_i) v(d14_i) v(d15_i)
* steps of at most 50 ps moved the errors of cases 1 to 4 at ss by under 2 uV
tran 10p 315n 0 100p
rusage trantime
let periods = 31.5
print periods
let half = v(vdd)[0]/2

* the difference is referred to the input over the least A0 of the sizing, which overstates
* it where A0 is higher
let gain = 4
let out1_l = v(tp1_l) - v(tn1_l)
let out1_i = v(tp1_i) - v(tn1_i)
let out2_l = v(tp2_l) - v(tn2_l)
let out2_i = v(tp2_i) - v(tn2_i)
let out3_l = v(tp3_l) - v(tn3_l)
let out3_i = v(tp3_i) - v(tn3_i)
let out4_l = v(tp4_l) - v(tn4_l)
let out4_i = v(tp4_i) - v(tn4_i)
let out5_l = v(tp5_l) - v(tn5_l)
let out5_i = v(tp5_i) - v(tn5_i)
let out6_l = v(tp6_l) - v(tn6_l)
let out6_i = v(tp6_i) - v(tn6_i)
let out7_l = v(tp7_l) - v(tn7_l)
let out7_i = v(tp7_i) - v(tn7_i)
let out8_l = v(tp8_l) - v(tn8_l)
let out8_i = v(tp8_i) - v(tn8_i)

meas tran al1 find out1_l at=25n
meas tran ai1 find out1_i at=25n
meas tran bl1 find out1_l at=25n
meas tran bi1 find out1_i at=25n
let error_mv = abs((al1 + bl1 - ai1 - bi1)/(2*gain))*1e3
print error_mv
meas tran decision1 find v(d01_l) at=34.9n
let correct = (decision1 gt half) eq (past gt 0)
print correct
meas tran ideal1 find v(d01_i) at=34.9n
let correct_ideal = (ideal1 gt half) eq (past gt 0)
print correct_ideal

meas tran al2 find out1_l at=45n
meas tran ai2 find out1_i at=45n
meas tran bl2 find out2_l at=45n
meas tran bi2 find out2_i at=45n
let error_mv = abs((al2 + bl2 - ai2 - bi2)/(2*gain))*1e3
print error_mv
meas tran decision2 find v(d02_l) at=54.9n
let correct = (decision2 gt half) eq (past gt 0)
print correct
meas tran ideal2 find v(d02_i) at=54.9n
let correct_ideal = (ideal2 gt half) eq (past gt 0)
print correct_ideal

meas tran al3 find out2_l at=65n
meas tran ai3 find out2_i at=65n
meas tran bl3 find out2_l at=65n
meas tran bi3 find out2_i at=65n
let error_mv = abs((al3 + bl3 - ai3 - bi3)/(2*gain))*1e3
print error_mv
meas tran decision3 find v(d03_l) at=74.9n
let correct = (decision3 gt half) eq (past gt 0)
print correct
meas tran ideal3 find v(d03_i) at=74.9n
let correct_ideal = (ideal3 gt half) eq (past gt 0)
print correct_ideal

meas tran al4 find out2_l at=85n
meas tran ai4 find out2_i at=85n
meas tran bl4 find out3_l at=85n
meas tran bi4 find out3_i at=85n
let error_mv = abs((al4 + bl4 - ai4 - bi4)/(2*gain))*1e3
print error_mv
meas tran decision4 find v(d04_l) at=94.9n
let correct = (decision4 gt half) eq (past gt 0)
print correct
meas tran ideal4 find v(d04_i) at=94.9n
let correct_ideal = (ideal4 gt half) eq (past gt 0)
print correct_ideal

meas tran al5 find out3_l at=105n
meas tran ai5 find out3_i at=105n
meas tran bl5 find out3_l at=105n
meas tran bi5 find out3_i at=105n
let error_mv = abs((al5 + bl5 - ai5 - bi5)/(2*gain))*1e3
print error_mv
meas tran decision5 find v(d05_l) at=114.9n
let correct = (decision5 gt half) eq (past gt 0)
print correct
meas tran ideal5 find v(d05_i) at=114.9n
let correct_ideal = (ideal5 gt half) eq (past gt 0)
print correct_ideal

meas tran al6 find out3_l at=125n
meas tran ai6 find out3_i at=125n
meas tran bl6 find out4_l at=125n
meas tran bi6 find out4_i at=125n
let error_mv = abs((al6 + bl6 - ai6 - bi6)/(2*gain))*1e3
print error_mv
meas tran decision6 find v(d06_l) at=134.9n
let correct = (decision6 gt half) eq (past gt 0)
print correct
meas tran ideal6 find v(d06_i) at=134.9n
let correct_ideal = (ideal6 gt half) eq (past gt 0)
print correct_ideal

meas tran al7 find out4_l at=145n
meas tran ai7 find out4_i at=145n
meas tran bl7 find out4_l at=145n
meas tran bi7 find out4_i at=145n
let error_mv = abs((al7 + bl7 - ai7 - bi7)/(2*gain))*1e3
print error_mv
meas tran decision7 find v(d07_l) at=154.9n
let correct = (decision7 gt half) eq (past gt 0)
print correct
meas tran ideal7 find v(d07_i) at=154.9n
let correct_ideal = (ideal7 gt half) eq (past gt 0)
print correct_ideal

meas tran al8 find out4_l at=165n
meas tran ai8 find out4_i at=165n
meas tran bl8 find out5_l at=165n
meas tran bi8 find out5_i at=165n
let error_mv = abs((al8 + bl8 - ai8 - bi8)/(2*gain))*1e3
print error_mv
meas tran decision8 find v(d08_l) at=174.9n
let correct = (decision8 gt half) eq (past gt 0)
print correct
meas tran ideal8 find v(d08_i) at=174.9n
let correct_ideal = (ideal8 gt half) eq (past gt 0)
print correct_ideal

meas tran al9 find out5_l at=185n
meas tran ai9 find out5_i at=185n
meas tran bl9 find out5_l at=185n
meas tran bi9 find out5_i at=185n
let error_mv = abs((al9 + bl9 - ai9 - bi9)/(2*gain))*1e3
print error_mv
meas tran decision9 find v(d09_l) at=194.9n
let correct = (decision9 gt half) eq (past gt 0)
print correct
meas tran ideal9 find v(d09_i) at=194.9n
let correct_ideal = (ideal9 gt half) eq (past gt 0)
print correct_ideal

meas tran al10 find out5_l at=205n
meas tran ai10 find out5_i at=205n
meas tran bl10 find out6_l at=205n
meas tran bi10 find out6_i at=205n
let error_mv = abs((al10 + bl10 - ai10 - bi10)/(2*gain))*1e3
print error_mv
meas tran decision10 find v(d10_l) at=214.9n
let correct = (decision10 gt half) eq (past gt 0)
print correct
meas tran ideal10 find v(d10_i) at=214.9n
let correct_ideal = (ideal10 gt half) eq (past gt 0)
print correct_ideal

meas tran al11 find out6_l at=225n
meas tran ai11 find out6_i at=225n
meas tran bl11 find out6_l at=225n
meas tran bi11 find out6_i at=225n
let error_mv = abs((al11 + bl11 - ai11 - bi11)/(2*gain))*1e3
print error_mv
meas tran decision11 find v(d11_l) at=234.9n
let correct = (decision11 gt half) eq (past gt 0)
print correct
meas tran ideal11 find v(d11_i) at=234.9n
let correct_ideal = (ideal11 gt half) eq (past gt 0)
print correct_ideal

meas tran al12 find out6_l at=245n
meas tran ai12 find out6_i at=245n
meas tran bl12 find out7_l at=245n
meas tran bi12 find out7_i at=245n
let error_mv = abs((al12 + bl12 - ai12 - bi12)/(2*gain))*1e3
print error_mv
meas tran decision12 find v(d12_l) at=254.9n
let correct = (decision12 gt half) eq (past gt 0)
print correct
meas tran ideal12 find v(d12_i) at=254.9n
let correct_ideal = (ideal12 gt half) eq (past gt 0)
print correct_ideal

meas tran al13 find out7_l at=265n
meas tran ai13 find out7_i at=265n
meas tran bl13 find out7_l at=265n
meas tran bi13 find out7_i at=265n
let error_mv = abs((al13 + bl13 - ai13 - bi13)/(2*gain))*1e3
print error_mv
meas tran decision13 find v(d13_l) at=274.9n
let correct = (decision13 gt half) eq (past gt 0)
print correct
meas tran ideal13 find v(d13_i) at=274.9n
let correct_ideal = (ideal13 gt half) eq (past gt 0)
print correct_ideal

meas tran al14 find out7_l at=285n
meas tran ai14 find out7_i at=285n
meas tran bl14 find out8_l at=285n
meas tran bi14 find out8_i at=285n
let error_mv = abs((al14 + bl14 - ai14 - bi14)/(2*gain))*1e3
print error_mv
meas tran decision14 find v(d14_l) at=294.9n
let correct = (decision14 gt half) eq (past gt 0)
print correct
meas tran ideal14 find v(d14_i) at=294.9n
let correct_ideal = (ideal14 gt half) eq (past gt 0)
print correct_ideal

meas tran al15 find out8_l at=305n
meas tran ai15 find out8_i at=305n
meas tran bl15 find out8_l at=305n
meas tran bi15 find out8_i at=305n
let error_mv = abs((al15 + bl15 - ai15 - bi15)/(2*gain))*1e3
print error_mv
meas tran decision15 find v(d15_l) at=314.9n
let correct = (decision15 gt half) eq (past gt 0)
print correct
meas tran ideal15 find v(d15_i) at=314.9n
let correct_ideal = (ideal15 gt half) eq (past gt 0)
print correct_ideal
.endc
.end
