* stand-in for flash4_preamp whose tn load is 1 um long against 36 um at tp, so that tp
* stays below tn at every input and the output never crosses zero
.subckt flash4_preamp vdd vss vbn inp inn reft refc tp tn
Xma_in tn inp sa vss sky130_fd_pr__nfet_01v8 L=1 W=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8
Xma_ref tp reft sa vss sky130_fd_pr__nfet_01v8 L=1 W=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8
Xmb_in tp inn sb vss sky130_fd_pr__nfet_01v8 L=1 W=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8
Xmb_ref tn refc sb vss sky130_fd_pr__nfet_01v8 L=1 W=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8
Xmtail_a sa vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=14
Xmtail_b sb vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=14
Xrload_p vdd tp vss sky130_fd_pr__res_high_po W=1.41 L=36 mult=1
Xrload_n vdd tn vss sky130_fd_pr__res_high_po W=1.41 L=1 mult=1
.ends flash4_preamp
