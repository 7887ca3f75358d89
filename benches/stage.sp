stage: a switch stage between a driving stage and its load with inputs together and skewed, and a path-end stage into the core
.include cells/kazrace_stage.spice

.param challenge=0
.param rise_at=0.3n
.param fall_at=1.1n
.param skew_step=8p

* SUPPLY
* The stages run from the supply directly, as in the whole-path run, so both see one rail.
vgated vgated 0 {vdd}

* LAUNCH
* Each driving stage has its own 200 ohm source, as stage 0 has in the macro.
vlaunch launch_source 0 pwl(0 0 {rise_at} 0 {rise_at+60p} {vdd} {fall_at} {vdd} {fall_at+60p} 0)
rlaunch launch_source launch 200
rlaunch_end launch_source launch_end 200

* LATE LAUNCH
* The skewed stages take one input from the launch and the other skew_step later.
vlaunch_late late_source 0 pwl(0 0 {rise_at+skew_step} 0 {rise_at+skew_step+60p} {vdd} {fall_at+skew_step} {vdd}
+ {fall_at+skew_step+60p} 0)
rplus_top launch_source plus_launch_top 200
rplus_bottom late_source plus_launch_bottom 200
rminus_top late_source minus_launch_top 200
rminus_bottom launch_source minus_launch_bottom 200

* CHALLENGE
* Each stage has its own 200 ohm feed, as each challenge bit has in the macro, so that no
* stage's edge kicks another stage's gates.
vchallenge challenge_source 0 {challenge*vdd}
rchallenge_driver challenge_source challenge_driver 200
rchallenge_dut challenge_source challenge_dut 200
rchallenge_load challenge_source challenge_load 200
rchallenge_end_driver challenge_source challenge_end_driver 200
rchallenge_end challenge_source challenge_end 200
rchallenge_plus_driver challenge_source challenge_plus_driver 200
rchallenge_plus_dut challenge_source challenge_plus_dut 200
rchallenge_plus_load challenge_source challenge_plus_load 200
rchallenge_minus_driver challenge_source challenge_minus_driver 200
rchallenge_minus_dut challenge_source challenge_minus_dut 200
rchallenge_minus_load challenge_source challenge_minus_load 200

* INNER STAGE
xdriver launch launch challenge_driver in_top in_bottom vgated 0 kazrace_stage
xdut in_top in_bottom challenge_dut out_top out_bottom vgated 0 kazrace_stage
xload out_top out_bottom challenge_load load_top load_bottom vgated 0 kazrace_stage

* SKEWED INNER STAGES
* With one input late the outputs pull toward each other, which the model holds as the pull.
xplus_driver plus_launch_top plus_launch_bottom challenge_plus_driver plus_in_top plus_in_bottom vgated 0 kazrace_stage
xplus_dut plus_in_top plus_in_bottom challenge_plus_dut plus_out_top plus_out_bottom vgated 0 kazrace_stage
xplus_load plus_out_top plus_out_bottom challenge_plus_load plus_load_top plus_load_bottom vgated 0 kazrace_stage
xminus_driver minus_launch_top minus_launch_bottom challenge_minus_driver minus_in_top minus_in_bottom vgated 0 kazrace_stage
xminus_dut minus_in_top minus_in_bottom challenge_minus_dut minus_out_top minus_out_bottom vgated 0 kazrace_stage
xminus_load minus_out_top minus_out_bottom challenge_minus_load minus_load_top minus_load_bottom vgated 0 kazrace_stage

* PATH-END STAGE
* Its input falls on the rising launch, so its output rises into the core as stage 15's does.
xend_driver launch_end launch_end challenge_end_driver end_in_top end_in_bottom vgated 0 kazrace_stage
xend end_in_top end_in_bottom challenge_end end_top end_bottom vgated 0 kazrace_stage
xcore end_top end_bottom 0 0 0 0 0 0 0 0 0 0 response_core flag_core done vgated 0 kazrace_core

.option method=gear reltol=1e-4
* The capacitor nodes of open injector units float behind their switches, held only by
* leakage. A 1e12 ohm shunt on every node gives them a path, as in the chain bench.
.option rshunt=1e12

* SAMPLER STATES
* The core is the extracted one, whose inner nets carry flat names.
.ic v(xcore.xarbiter_hold_top)=0 v(xcore.xarbiter_hold_bottom)={vdd}
.ic v(xcore.xshadow_hold_top)=0 v(xcore.xshadow_hold_bottom)={vdd}

.save v(vgated) v(launch) v(in_top) v(in_bottom) v(out_top) v(out_bottom) v(launch_end) v(end_in_top)
+ v(end_in_bottom) v(end_top) v(end_bottom) v(plus_in_top) v(plus_in_bottom) v(plus_out_top) v(plus_out_bottom)
+ v(minus_in_top) v(minus_in_bottom) v(minus_out_top) v(minus_out_bottom)

.control
set wr_singlescale
set wr_vecnames

* BOTH SETTINGS
echo "stage runs at challenge levels" > stage.txt
foreach challenge 0 1
  alterparam challenge = $challenge
  reset
  tran 1p 2.2n 0 2p
  wrdata stage_{$challenge}.txt v(vgated) v(launch) v(in_top) v(in_bottom) v(out_top) v(out_bottom) v(launch_end) v(end_in_top) v(end_in_bottom) v(end_top) v(end_bottom) v(plus_in_top) v(plus_in_bottom) v(plus_out_top) v(plus_out_bottom) v(minus_in_top) v(minus_in_bottom) v(minus_out_top) v(minus_out_bottom)
  echo "race $challenge stage_{$challenge}.txt" >> stage.txt
  destroy all
end
.endc
.end
