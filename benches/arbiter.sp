arbiter: core on the gated rail, two chain-end stages launched skew_ps apart beside a racing chain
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
* The top edge leaves at race, the bottom one skew_ps later. The aggressor chain starts
* with the top edge, so the core decides while the chain draws current from the gated rail.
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
* Its ends carry an injector each, as the core inputs do.
xaggressor launch_aggressor 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 aggressor_top aggressor_bottom vgated 0 kazrace_chain
xload_top aggressor_top 0 0 0 0 0 vgated 0 kazrace_injector
xload_bottom aggressor_bottom 0 0 0 0 0 vgated 0 kazrace_injector

.option method=gear reltol=1e-4
* The capacitor nodes of open injector units float behind their switches, held only by
* leakage, and at ss, 1.32 V, -40 C the operating point fails on them. A 1e12 ohm shunt on
* every node (at most 1.3 pA) gives them a path.
.option rshunt=1e12

* PREVIOUS DECISION
* Both samplers start from the decision opposite to the expected one, so every run shows
* the outputs switching. Forcing the hold latches also keeps the operating point off
* their balance point, where it fails to converge at the slow corner.
.ic v(xcore.xarbiter.hold_top)={skew_ps > 0 ? 0 : vdd} v(xcore.xarbiter.hold_bottom)={skew_ps > 0 ? vdd : 0}
.ic v(xcore.xshadow.hold_top)={skew_ps > 0 ? 0 : vdd} v(xcore.xshadow.hold_bottom)={skew_ps > 0 ? vdd : 0}

* ALWAYS-ON LATCHES
* Set as after a release from sleep with clk low: armed, the others cleared.
.ic v(xpower.armed)={vdd} v(xpower.armed_b)=0 v(ready)=0 v(xpower.ready_b)={vdd}
.ic v(xpower.started)=0 v(xpower.started_b)={vdd} v(xpower.valid_latch)=0 v(xpower.valid_latch_b)={vdd}

.save v(vgated) v(in_top) v(in_bottom) v(xcore.arbiter_clock) v(xcore.xshadow.shadow_clock) v(xcore.main) v(xcore.shadow) v(response_core) v(flag_core) v(done)
* The decision needs the 2 ps step, so the run is kept short instead: the race starts 0.4 ns in,
* and the run ends 3.6 ns later, after done on the drawn core at the slow corner.
.tran 1p {race+3.6n} 0 2p

.control
run
set wr_singlescale
set wr_vecnames
wrdata arbiter.txt v(vgated) v(in_top) v(in_bottom) v(xcore.arbiter_clock) v(xcore.xshadow.shadow_clock) v(xcore.main) v(xcore.shadow) v(response_core) v(flag_core) v(done)
.endc
.end
