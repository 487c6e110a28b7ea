* stand-in for flash4_ladder of plain 750 ohm segments, with a static offset on V_3 and a step
* of kick on it at 1 ns
.param static=0 kick=0
.subckt flash4_ladder vss refbot v01 v02 v03 v04 v05 v06 v07 v08 v09 v10 v11 v12 v13 v14 v15 reftop
r01 refbot v01 550
r02 v01 v02 750
r03 v02 inner03 750
r04 inner03 v04 750
r05 v04 v05 750
r06 v05 v06 750
r07 v06 v07 750
r08 v07 v08 750
r09 v08 v09 750
r10 v09 v10 750
r11 v10 v11 750
r12 v11 v12 750
r13 v12 v13 750
r14 v13 v14 750
r15 v14 v15 750
r16 v15 reftop 550
vkick v03 inner03 pwl(0 {static} 1n {static} 1.01n {static+kick})
.ends flash4_ladder
