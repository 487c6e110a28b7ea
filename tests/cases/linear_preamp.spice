* stand-in for flash4_preamp with gain standin_gain, one pole of standin_tau and no limits
.param standin_gain=4 standin_tau=1n
.subckt flash4_preamp vdd vss vbn inp inn reft refc tp tn
bdrive drive vss v = {standin_gain}*((v(inp)-v(reft))-(v(inn)-v(refc)))
rpole drive out 1k
cpole out vss {standin_tau/1k}
btp tp vss v = 1.2+v(out)/2
btn tn vss v = 1.2-v(out)/2
.ends flash4_preamp
