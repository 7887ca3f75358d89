chain: the 16-stage path on the gated rail into the core, codes 0, one race for each of three challenges
.include cells/kazrace_chain.spice
.include cells/kazrace_core.spice

.param challenge=6213
.param race=0.4n

* SUPPLY AND HEADER
vdd vdd 0 {vdd}
vsleep sleep_host 0 0
rsleep sleep_host sleep 200
vclk clk_host 0 0
rclk clk_host clk 200
xpower clk sleep 0 0 0 done ready response flag valid vdd vgated 0 kazrace_power

* LAUNCH
vlaunch launch_source 0 pwl(0 0 {race} 0 {race+60p} {vdd})
rlaunch launch_source launch 200

* CHALLENGE
* Bit k of the parameter challenge drives ck.
vc0 c0_host 0 {vdd*(floor(challenge/1) - 2*floor(challenge/2))}
vc1 c1_host 0 {vdd*(floor(challenge/2) - 2*floor(challenge/4))}
vc2 c2_host 0 {vdd*(floor(challenge/4) - 2*floor(challenge/8))}
vc3 c3_host 0 {vdd*(floor(challenge/8) - 2*floor(challenge/16))}
vc4 c4_host 0 {vdd*(floor(challenge/16) - 2*floor(challenge/32))}
vc5 c5_host 0 {vdd*(floor(challenge/32) - 2*floor(challenge/64))}
vc6 c6_host 0 {vdd*(floor(challenge/64) - 2*floor(challenge/128))}
vc7 c7_host 0 {vdd*(floor(challenge/128) - 2*floor(challenge/256))}
vc8 c8_host 0 {vdd*(floor(challenge/256) - 2*floor(challenge/512))}
vc9 c9_host 0 {vdd*(floor(challenge/512) - 2*floor(challenge/1024))}
vc10 c10_host 0 {vdd*(floor(challenge/1024) - 2*floor(challenge/2048))}
vc11 c11_host 0 {vdd*(floor(challenge/2048) - 2*floor(challenge/4096))}
vc12 c12_host 0 {vdd*(floor(challenge/4096) - 2*floor(challenge/8192))}
vc13 c13_host 0 {vdd*(floor(challenge/8192) - 2*floor(challenge/16384))}
vc14 c14_host 0 {vdd*(floor(challenge/16384) - 2*floor(challenge/32768))}
vc15 c15_host 0 {vdd*(floor(challenge/32768) - 2*floor(challenge/65536))}
rc0 c0_host c0 200
rc1 c1_host c1 200
rc2 c2_host c2 200
rc3 c3_host c3 200
rc4 c4_host c4 200
rc5 c5_host c5 200
rc6 c6_host c6 200
rc7 c7_host c7 200
rc8 c8_host c8 200
rc9 c9_host c9 200
rc10 c10_host c10 200
rc11 c11_host c11 200
rc12 c12_host c12 200
rc13 c13_host c13 200
rc14 c14_host c14 200
rc15 c15_host c15 200

* PATH AND ITS LOAD
* The path ends drive the core, whose injectors sit at code 0, as in the macro.
xchain launch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 path_top path_bottom vgated 0 kazrace_chain
xcore path_top path_bottom 0 0 0 0 0 0 0 0 0 0 response_core flag_core done vgated 0 kazrace_core

.option method=gear reltol=1e-4
* The capacitor nodes of open injector units float behind their switches, held only by
* leakage, and at ss, 1.32 V, -40 C the operating point fails on them. A 1e12 ohm shunt on
* every node (at most 1.3 pA) gives them a path.
.option rshunt=1e12

* SAMPLER AND ALWAYS-ON STATES
.ic v(xcore.xarbiter.hold_top)=0 v(xcore.xarbiter.hold_bottom)={vdd}
.ic v(xcore.xshadow.hold_top)=0 v(xcore.xshadow.hold_bottom)={vdd}
.ic v(xpower.armed)={vdd} v(xpower.armed_b)=0 v(ready)=0 v(xpower.ready_b)={vdd}
.ic v(xpower.started)=0 v(xpower.started_b)={vdd} v(xpower.valid_latch)=0 v(xpower.valid_latch_b)={vdd}

.save v(vgated) v(launch) v(xchain.top1) v(xchain.bottom1) v(path_top) v(path_bottom)

.control
set wr_singlescale
set wr_vecnames

* CHALLENGES
* Each challenge is one race from the operating point, long enough for the slow corner.
echo "races at challenges" > chain.txt
foreach challenge 6213 19489 16260
  alterparam challenge = $challenge
  reset
  tran 1p 3.2n 0 5p
  wrdata chain_{$challenge}.txt v(vgated) v(launch) v(xchain.top1) v(xchain.bottom1) v(path_top) v(path_bottom)
  echo "race $challenge chain_{$challenge}.txt" >> chain.txt
  destroy all
end
.endc
.end
