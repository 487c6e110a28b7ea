* stand-in for flash4_preamp with gain 4 and no pole that draws draw_inp from inp and draw_inn
* from inn for 1 ns in every draw_period from draw_at
.param draw_inp=0 draw_inn=0 draw_at=25n draw_period=10n
.subckt flash4_preamp vdd vss vbn inp inn reft refc tp tn
btp tp vss v = 1.2+2*((v(inp)-v(reft))-(v(inn)-v(refc)))
btn tn vss v = 1.2-2*((v(inp)-v(reft))-(v(inn)-v(refc)))
idraw_inp inp vss pulse(0 {draw_inp} {draw_at} 100p 100p 1n {draw_period})
idraw_inn inn vss pulse(0 {draw_inn} {draw_at} 100p 100p 1n {draw_period})
.ends flash4_preamp
