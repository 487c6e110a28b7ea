.subckt front_end vdd clk inp inn v01 v03 v05 v07 v09 v11 v13 v15
+ d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15
* bias diodes of the latches and of the preamplifiers, 10 uA each
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2 mult=2
ibiasp vdd vbnp 10u
xbiasp vbnp vbnp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=16 mult=16

* preamplifier p serves threshold 2p-1 on taps V_(2p-1) and V_(17-2p)
xpre1 vdd 0 vbnp inp inn v01 v15 tp1 tn1 flash4_preamp
xpre2 vdd 0 vbnp inp inn v03 v13 tp2 tn2 flash4_preamp
xpre3 vdd 0 vbnp inp inn v05 v11 tp3 tn3 flash4_preamp
xpre4 vdd 0 vbnp inp inn v07 v09 tp4 tn4 flash4_preamp
xpre5 vdd 0 vbnp inp inn v09 v07 tp5 tn5 flash4_preamp
xpre6 vdd 0 vbnp inp inn v11 v05 tp6 tn6 flash4_preamp
xpre7 vdd 0 vbnp inp inn v13 v03 tp7 tn7 flash4_preamp
xpre8 vdd 0 vbnp inp inn v15 v01 tp8 tn8 flash4_preamp

* odd latch 2p-1 on preamplifier p, even latch 2p between preamplifiers p and p+1
xlatch01 vdd 0 clk vbn tp1 tn1 tp1 tn1 d01 flash4_latch
cd01 d01 0 10f
xlatch02 vdd 0 clk vbn tp1 tn1 tp2 tn2 d02 flash4_latch
cd02 d02 0 10f
xlatch03 vdd 0 clk vbn tp2 tn2 tp2 tn2 d03 flash4_latch
cd03 d03 0 10f
xlatch04 vdd 0 clk vbn tp2 tn2 tp3 tn3 d04 flash4_latch
cd04 d04 0 10f
xlatch05 vdd 0 clk vbn tp3 tn3 tp3 tn3 d05 flash4_latch
cd05 d05 0 10f
xlatch06 vdd 0 clk vbn tp3 tn3 tp4 tn4 d06 flash4_latch
cd06 d06 0 10f
xlatch07 vdd 0 clk vbn tp4 tn4 tp4 tn4 d07 flash4_latch
cd07 d07 0 10f
xlatch08 vdd 0 clk vbn tp4 tn4 tp5 tn5 d08 flash4_latch
cd08 d08 0 10f
xlatch09 vdd 0 clk vbn tp5 tn5 tp5 tn5 d09 flash4_latch
cd09 d09 0 10f
xlatch10 vdd 0 clk vbn tp5 tn5 tp6 tn6 d10 flash4_latch
cd10 d10 0 10f
xlatch11 vdd 0 clk vbn tp6 tn6 tp6 tn6 d11 flash4_latch
cd11 d11 0 10f
xlatch12 vdd 0 clk vbn tp6 tn6 tp7 tn7 d12 flash4_latch
cd12 d12 0 10f
xlatch13 vdd 0 clk vbn tp7 tn7 tp7 tn7 d13 flash4_latch
cd13 d13 0 10f
xlatch14 vdd 0 clk vbn tp7 tn7 tp8 tn8 d14 flash4_latch
cd14 d14 0 10f
xlatch15 vdd 0 clk vbn tp8 tn8 tp8 tn8 d15 flash4_latch
cd15 d15 0 10f
.ends front_end
