injector_droop: two cores on rails of their own, one fed by two chain-end stages, one at the end of a whole racing chain
.include cells/kazrace_chain.spice
.include cells/kazrace_core.spice

.param race=0.3n
.param period=4n

* SUPPLY AND HEADERS
vdd vdd 0 {vdd}
vsleep sleep_host 0 0
rsleep sleep_host sleep 200
vclk clk_host 0 pulse(0 {vdd} {race+period/2} 70p 70p {period/2-70p} {period})
rclk clk_host clk 200
xpower_quiet clk sleep quiet_response_gated quiet_flag_gated quiet_valid_gated quiet_done quiet_ready quiet_response quiet_flag quiet_valid vdd quiet_rail 0 kazrace_power
xpower_racing clk sleep racing_response_gated racing_flag_gated racing_valid_gated racing_done racing_ready racing_response racing_flag racing_valid vdd racing_rail 0 kazrace_power

* LAUNCH
* One launch a period into both paths. The period lets the rails recover between races, as in
* the macro, so the racing core decides at the droop of one race.
vlaunch launch_source 0 pulse(0 {vdd} {race} 60p 60p 1n {period})
rquiet_top launch_source quiet_launch_top 200
rquiet_bottom launch_source quiet_launch_bottom 200
rracing launch_source racing_launch 200

* QUIET CORE
xquiet_stage14 quiet_launch_top quiet_launch_bottom 0 quiet_top15 quiet_bottom15 quiet_rail 0 kazrace_stage
xquiet_stage15 quiet_top15 quiet_bottom15 0 quiet_top quiet_bottom quiet_rail 0 kazrace_stage
xquiet_core quiet_top quiet_bottom inj_top0 inj_top1 inj_top2 inj_top3 inj_top4 inj_bottom0 inj_bottom1 inj_bottom2 inj_bottom3 inj_bottom4 quiet_response_core quiet_flag_core quiet_done quiet_rail 0 kazrace_core
xquiet_control clk quiet_ready quiet_response_core quiet_flag_core quiet_done quiet_launch quiet_response_gated quiet_flag_gated quiet_valid_gated quiet_rail 0 kazrace_control

* RACING CORE
xracing_chain racing_launch 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 racing_top racing_bottom racing_rail 0 kazrace_chain
xracing_core racing_top racing_bottom inj_top0 inj_top1 inj_top2 inj_top3 inj_top4 inj_bottom0 inj_bottom1 inj_bottom2 inj_bottom3 inj_bottom4 racing_response_core racing_flag_core racing_done racing_rail 0 kazrace_core
xracing_control clk racing_ready racing_response_core racing_flag_core racing_done racing_control_launch racing_response_gated racing_flag_gated racing_valid_gated racing_rail 0 kazrace_control

* CODES
acodes [d_inj_top0 d_inj_top1 d_inj_top2 d_inj_top3 d_inj_top4 d_inj_bottom0 d_inj_bottom1 d_inj_bottom2 d_inj_bottom3 d_inj_bottom4] code_vectors
.model code_vectors d_source(input_file = "$ROOT/benches/injector_droop.vectors")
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

.option method=gear reltol=1e-4

* SAMPLER STATES
.ic v(xquiet_core.xarbiter.hold_top)=0 v(xquiet_core.xarbiter.hold_bottom)={vdd}
.ic v(xquiet_core.xshadow.hold_top)=0 v(xquiet_core.xshadow.hold_bottom)={vdd}
.ic v(xracing_core.xarbiter.hold_top)=0 v(xracing_core.xarbiter.hold_bottom)={vdd}
.ic v(xracing_core.xshadow.hold_top)=0 v(xracing_core.xshadow.hold_bottom)={vdd}

.save v(launch_source) v(quiet_rail) v(racing_rail) v(quiet_top) v(quiet_bottom) v(racing_top) v(racing_bottom) v(inj_top0) v(inj_top1) v(inj_top2) v(inj_top3) v(inj_top4) v(inj_bottom0) v(inj_bottom1) v(inj_bottom2) v(inj_bottom3) v(inj_bottom4)
* ten launches: the last race reaches the path ends about 2.1 ns after it at slow, and the run ends
* before an eleventh launch.
.tran 1p {race+9*period+2.4n} 0 5p

.control
run
set wr_singlescale
set wr_vecnames
wrdata injector_droop.txt v(launch_source) v(quiet_rail) v(racing_rail) v(quiet_top) v(quiet_bottom) v(racing_top) v(racing_bottom) v(inj_top0) v(inj_top1) v(inj_top2) v(inj_top3) v(inj_top4) v(inj_bottom0) v(inj_bottom1) v(inj_bottom2) v(inj_bottom3) v(inj_bottom4)
.endc
.end
