injector: core on the gated rail, signed codes -31 to +31, one race each
.include cells/kazrace_core.spice

.param race=1.2n
.param period=2.6n

* SUPPLY AND HEADER
vdd vdd 0 {vdd}
vsleep sleep_host 0 0
rsleep sleep_host sleep 200
vclk clk_host 0 pulse(0 {vdd} {race+period/2} 70p 70p {period/2-70p} {period})
rclk clk_host clk 200
xpower clk sleep response_gated flag_gated valid_gated done ready response flag valid vdd vgated 0 kazrace_power

* LAUNCH
* Both edges leave together once a period. The bench has no racing chain beside the core:
* it would triple the run time, and the droop bench outside CI measures what the chain moves.
* The first race follows the operating point, where the capacitor nodes of open units sit at
* a level that no later race sees, so it is a warm-up.
vtop top_source 0 pulse(0 {vdd} {race} 60p 60p 0.8n {period})
vbottom bottom_source 0 pulse(0 {vdd} {race} 60p 60p 0.8n {period})
rtop top_source launch_top 200
rbottom bottom_source launch_bottom 200

* CHAIN END
xstage14 launch_top launch_bottom 0 top15 bottom15 vgated 0 kazrace_stage
xstage15 top15 bottom15 0 in_top in_bottom vgated 0 kazrace_stage

* CODES
* A positive step switches step units onto the bottom path end, a negative one onto the top.
* Codes change 1.2 ns before each launch, once the slow path ends of the drawn core have
* fallen, so that every open unit has settled at ground before its race.
acodes [d_inj_top0 d_inj_top1 d_inj_top2 d_inj_top3 d_inj_top4 d_inj_bottom0 d_inj_bottom1 d_inj_bottom2 d_inj_bottom3 d_inj_bottom4] code_vectors
.model code_vectors d_source(input_file = "$ROOT/benches/injector.vectors")
adrive [d_inj_top0 d_inj_top1 d_inj_top2 d_inj_top3 d_inj_top4 d_inj_bottom0 d_inj_bottom1 d_inj_bottom2 d_inj_bottom3 d_inj_bottom4] [inj_top0_host inj_top1_host inj_top2_host inj_top3_host inj_top4_host inj_bottom0_host inj_bottom1_host inj_bottom2_host inj_bottom3_host inj_bottom4_host] code_driver
.model code_driver dac_bridge(out_low = 0 out_high = {vdd} t_rise = 80p t_fall = 80p)
rinj_top0 inj_top0_host inj_top0 200
rinj_top1 inj_top1_host inj_top1 200
rinj_top2 inj_top2_host inj_top2 200
rinj_top3 inj_top3_host inj_top3 200
rinj_top4 inj_top4_host inj_top4 200
rinj_bottom0 inj_bottom0_host inj_bottom0 200
rinj_bottom1 inj_bottom1_host inj_bottom1 200
rinj_bottom2 inj_bottom2_host inj_bottom2 200
rinj_bottom3 inj_bottom3_host inj_bottom3 200
rinj_bottom4 inj_bottom4_host inj_bottom4 200

* CORE
xcore in_top in_bottom inj_top0 inj_top1 inj_top2 inj_top3 inj_top4 inj_bottom0 inj_bottom1 inj_bottom2 inj_bottom3 inj_bottom4 response_core flag_core done vgated 0 kazrace_core
xcontrol clk ready response_core flag_core done launch response_gated flag_gated valid_gated vgated 0 kazrace_control

.option method=gear reltol=1e-4
* The capacitor nodes of open injector units float behind their switches, held only by
* leakage, and at ss, 1.32 V, -40 C the operating point fails on them. A 1e12 ohm shunt on
* every node (at most 1.3 pA) gives them a path.
.option rshunt=1e12

* SAMPLER STATES
* Set so that the operating point stays off the hold latches' balance point.
.ic v(xcore.xarbiter.hold_top)=0 v(xcore.xarbiter.hold_bottom)={vdd}
.ic v(xcore.xshadow.hold_top)=0 v(xcore.xshadow.hold_bottom)={vdd}

* ALWAYS-ON LATCHES
* Set as after a release from sleep with clk low: armed, the others cleared.
.ic v(xpower.armed)={vdd} v(xpower.armed_b)=0 v(ready)=0 v(xpower.ready_b)={vdd}
.ic v(xpower.started)=0 v(xpower.started_b)={vdd} v(xpower.valid_latch)=0 v(xpower.valid_latch_b)={vdd}

.save v(vgated) v(launch_top) v(in_top) v(in_bottom) v(inj_top0) v(inj_top1) v(inj_top2) v(inj_top3) v(inj_top4) v(inj_bottom0) v(inj_bottom1) v(inj_bottom2) v(inj_bottom3) v(inj_bottom4)
.tran 1p {64*period} 0 5p

.control
run
set wr_singlescale
set wr_vecnames
wrdata injector.txt v(vgated) v(launch_top) v(in_top) v(in_bottom) v(inj_top0) v(inj_top1) v(inj_top2) v(inj_top3) v(inj_top4) v(inj_bottom0) v(inj_bottom1) v(inj_bottom2) v(inj_bottom3) v(inj_bottom4)
.endc
.end
