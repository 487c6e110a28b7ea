flash4 latch: input common-mode range of the conducting input devices
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/flash4_latch.spice
.include ../cells/flash4_preamp.spice
.param vdd=1.8

* supply, clock and bias
vsup vdd 0 {vdd}
vclk clk 0 0
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2 mult=2

* halves a0 x 37.5 mV from balance on opposite sides, as at an even threshold, so that
* mina_p and minb_n conduct, around a level swept about the preamplifier's v(cm)
.include ../benches/common/preamp_cm.sp
.param a0=3.3
.param apart={a0*37.5m}
vlevel level 0 {vdd-0.6}
btpa tpa 0 v=v(level)+apart
btna tna 0 v=v(level)-apart
btpb tpb 0 v=v(level)-apart
btnb tnb 0 v=v(level)+apart

xdut vdd 0 clk vbn tpa tna tpb tnb d flash4_latch

* one finger of mina_p and of minb_n on the terminal voltages of the cell's devices gives
* their saturation voltage, since the extracted cell keeps its nets but not its device names
bdrain_a drain_a 0 v=v(xdut.xp)
bdrain_b drain_b 0 v=v(xdut.xn)
bsource source 0 v=v(xdut.tail)
.param replica_w=2 replica_l=0.35
xrep_a drain_a tpa source 0 sky130_fd_pr__nfet_01v8 L={replica_l} W={replica_w} m=1 ad={0.29*replica_w}
+ as={0.29*replica_w} pd={2*(replica_w+0.29)} ps={2*(replica_w+0.29)} mult=1
xrep_b drain_b tnb source 0 sky130_fd_pr__nfet_01v8 L={replica_l} W={replica_w} m=1 ad={0.29*replica_w}
+ as={0.29*replica_w} pd={2*(replica_w+0.29)} ps={2*(replica_w+0.29)} mult=1

.control
set num_threads=1
save all @m.xrep_a.msky130_fd_pr__nfet_01v8[vds] @m.xrep_a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xrep_b.msky130_fd_pr__nfet_01v8[vds] @m.xrep_b.msky130_fd_pr__nfet_01v8[vdsat]

* the corner's common mode
op
let common = v(cm)
let supply = v(vdd)
let bottom = common - 0.4
set common = "$&common"
set supply = "$&supply"
set bottom = "$&bottom"
echo "common mode $common"

* the preamplifier copy is switched off for the sweeps, because its operating point
* needs gmin stepping at every point, which doubles the run time
alter vsup_cm dc = 0
alter ibias_cm dc = 0

* from 0.4 V below v(cm) to vdd in 5 mV steps, with clk low and then high
foreach phase track hold
  dc vlevel $bottom $supply 5m
  let margin_a = @m.xrep_a.msky130_fd_pr__nfet_01v8[vds] - @m.xrep_a.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_b = @m.xrep_b.msky130_fd_pr__nfet_01v8[vds] - @m.xrep_b.msky130_fd_pr__nfet_01v8[vdsat]
  let k = 0
  while k < length(margin_a)
    let at = v(level)[k]
    let a = margin_a[k]
    let b = margin_b[k]
    echo "margin $phase $&at $&a $&b"
    let k = k + 1
  end
  alter vclk dc = $supply
end
.endc
.end
