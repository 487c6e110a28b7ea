* lp, ln, xp, xn, q and qb with equal wiring on both sides
.subckt flash4_latch vdd vss clk tpa tna d
X0 lp clkb xp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 ln clkb xn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 lp ln hp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 ln lp hn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 lp clk 1e-15
Cw1 clkb lp 2e-15
Cw2 clkd lp 3e-16
Cw3 vss lp 1.8e-15
Cw4 vdd lp 1.4e-15
Cw5 ln clk 1e-15
Cw6 clkb ln 2e-15
Cw7 clkd ln 3e-16
Cw8 vss ln 1.8e-15
Cw9 vdd ln 1.4e-15
Cw10 clk xp 1e-15
Cw11 clkb xp 2e-15
Cw12 clkd xp 3e-16
Cw13 vss xp 1.8e-15
Cw14 vdd xp 1.4e-15
Cw15 clk xn 1e-15
Cw16 clkb xn 2e-15
Cw17 clkd xn 3e-16
Cw18 vss xn 1.8e-15
Cw19 vdd xn 1.4e-15
Cw20 clk q 1e-15
Cw21 clkb q 2e-15
Cw22 clkd q 3e-16
Cw23 vss q 1.8e-15
Cw24 vdd q 1.4e-15
Cw25 clk qb 1e-15
Cw26 clkb qb 2e-15
Cw27 clkd qb 3e-16
Cw28 vss qb 1.8e-15
Cw29 vdd qb 1.4e-15
Cw30 ln lp 3e-15
Cw31 xn xp 2.5e-16
Cw32 q qb 4.5e-15
Cw33 lp q 9e-16
Cw34 ln qb 9e-16
.ends flash4_latch
