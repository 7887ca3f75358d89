tau: NAND latch resolution time against the skew at the core inputs, on the gated rail beside a racing chain
.include cells/kazrace_chain.spice
.include cells/kazrace_core.spice

.param skew_ps=0.5
.param race=0.4n

* SUPPLY AND HEADER
vdd vdd 0 {vdd}
vsleep sleep_host 0 0
rsleep sleep_host sleep 200
vclk clk_host 0 pwl(0 0 50p 0 120p {vdd} {race-70p} {vdd} {race} 0)
rclk clk_host clk 200
xpower clk sleep response_gated flag_gated valid_gated done ready response flag valid vdd vgated 0 kazrace_power

* LAUNCH
* The top edge leaves at race, the bottom one skew_ps later, with the aggressor chain.
vtop top_source 0 pwl(0 0 {race} 0 {race+60p} {vdd})
vbottom bottom_source 0 pwl(0 0 {race+skew_ps*1p} 0 {race+skew_ps*1p+60p} {vdd})
vaggressor aggressor_source 0 pwl(0 0 {race} 0 {race+60p} {vdd})
rtop top_source launch_top 200
rbottom bottom_source launch_bottom 200
raggressor aggressor_source launch_aggressor 200

* CHAIN END
xstage14 launch_top launch_bottom 0 top15 bottom15 vgated 0 kazrace_stage
xstage15 top15 bottom15 0 in_top in_bottom vgated 0 kazrace_stage

* CORE
xcore in_top in_bottom 0 0 0 0 0 0 0 0 0 0 response_core flag_core done vgated 0 kazrace_core
xcontrol clk ready response_core flag_core done launch response_gated flag_gated valid_gated vgated 0 kazrace_control

* AGGRESSOR CHAIN
xaggressor launch_aggressor 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 aggressor_top aggressor_bottom vgated 0 kazrace_chain
xload_top aggressor_top 0 0 0 0 0 vgated 0 kazrace_injector
xload_bottom aggressor_bottom 0 0 0 0 0 vgated 0 kazrace_injector

.option method=gear reltol=1e-4
* The capacitor nodes of open injector units float behind their switches, held only by
* leakage, and at ss, 1.32 V, -40 C the operating point fails on them. A 1e12 ohm shunt on
* every node (at most 1.3 pA) gives them a path.
.option rshunt=1e12

* SAMPLER AND ALWAYS-ON STATES
* The always-on latches start as after a release from sleep with clk low.
.ic v(xcore.xarbiter.hold_top)=0 v(xcore.xarbiter.hold_bottom)={vdd}
.ic v(xcore.xshadow.hold_top)=0 v(xcore.xshadow.hold_bottom)={vdd}
.ic v(xpower.armed)={vdd} v(xpower.armed_b)=0 v(ready)=0 v(xpower.ready_b)={vdd}
.ic v(xpower.started)=0 v(xpower.started_b)={vdd} v(xpower.valid_latch)=0 v(xpower.valid_latch_b)={vdd}

.save v(vgated) v(in_top) v(in_bottom) v(xcore.q) v(xcore.qb) v(xcore.arbiter_clock) v(xcore.xshadow.shadow_clock)

.control
set wr_singlescale
set wr_vecnames
setplot const

* FLIP
* The drawn core has an offset of its own, so the skews are taken beyond the launch skew at
* which the decision flips. It is bisected from 2 ps either side to 1e-3 ps, each race one
* transient from the operating point.
echo "launch skews in ps" > tau.txt
let low = -2
let high = 2
while high - low gt 1e-3
  let probe = (low + high) / 2
  alterparam skew_ps = $&probe
  reset
  tran 1p 2.4n 0 2p
  let last = length(v(vgated)) - 1
  if v(xcore.q)[last] lt v(xcore.qb)[last]
    let high = probe
  else
    let low = probe
  end
  destroy all
end
echo "flip $&low $&high" >> tau.txt

* SKEWS
* Each launch skew lies a factor of 5 further from the flip than the next, so that the
* resolution time grows by tau ln 5 from one to the next.
let flip = (low + high) / 2
foreach distance 0.5 0.1 0.02
  let skew = flip + $distance
  alterparam skew_ps = $&skew
  reset
  tran 1p 2.4n 0 2p
  wrdata tau_{$distance}.txt v(vgated) v(in_top) v(in_bottom) v(xcore.q) v(xcore.qb) v(xcore.arbiter_clock) v(xcore.xshadow.shadow_clock)
  echo "race $&skew tau_{$distance}.txt" >> tau.txt
  destroy all
end
.endc
.end
