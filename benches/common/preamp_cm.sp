* output common mode of the committed preamplifier at balance on its own supply, held at or
* above the overload-depth floor at ss; the latch benches drive their inputs around v(cm)
.param cm_floor=1.15
vsup_cm vdd_cm 0 {vdd}
ibias_cm vdd_cm vbn_cm 10u
xbias_cm vbn_cm vbn_cm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=16 mult=16
vbal_cm bal_cm 0 1.1
xpre_cm vdd_cm 0 vbn_cm bal_cm bal_cm bal_cm bal_cm tp_cm tn_cm flash4_preamp
bcm cm 0 v=max((v(tp_cm)+v(tn_cm))/2, cm_floor)
