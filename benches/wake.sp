wake: whole macro released from sleep with the gated rail collapsed, first race won by the top path
.include cells/kazrace_chain.spice
.include cells/kazrace_core.spice
.include cells/kazrace.spice
.include benches/host_input.spice

* RELEASE PHASE
* clk rises at 2 ns and every 20 ns after, with 55% duty. By default sleep drops 0.1 ns after a
* rise, so that ready waits a whole cycle for the next rise. A release at 1.9 ns, 0.1 ns before
* a rise, is the worst phase found for the armed latch.
.param release_ns=2.1

* SUPPLIES
vdd vdd 0 {vdd}
vhost host 0 {vdd}

* HOST DRIVERS
vsleep sleep_host 0 pwl(0 {vdd} {release_ns*1n} {vdd} {release_ns*1n+80p} 0)
vclk clk_host 0 pulse(0 {vdd} 2n 80p 80p 10.92n 20n)
vc0 c0_host 0 {vdd}
vc1 c1_host 0 0
vc2 c2_host 0 {vdd}
vc3 c3_host 0 0
vc4 c4_host 0 0
vc5 c5_host 0 0
vc6 c6_host 0 {vdd}
vc7 c7_host 0 0
vc8 c8_host 0 0
vc9 c9_host 0 0
vc10 c10_host 0 0
vc11 c11_host 0 {vdd}
vc12 c12_host 0 {vdd}
vc13 c13_host 0 0
vc14 c14_host 0 0
vc15 c15_host 0 {vdd}
* CODES
* Eight steps on the bottom path give the first race after release a defined winner, so the
* response must be 1 as valid rises.
vinj_top0 inj_top0_host 0 0
vinj_top1 inj_top1_host 0 0
vinj_top2 inj_top2_host 0 0
vinj_top3 inj_top3_host 0 0
vinj_top4 inj_top4_host 0 0
vinj_bottom0 inj_bottom0_host 0 0
vinj_bottom1 inj_bottom1_host 0 0
vinj_bottom2 inj_bottom2_host 0 0
vinj_bottom3 inj_bottom3_host 0 {vdd}
vinj_bottom4 inj_bottom4_host 0 0

* SOURCE IMPEDANCE
rsleep sleep_host sleep 200
rclk clk_host clk 200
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

* MACRO
xdut clk sleep c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 inj_top0 inj_top1 inj_top2 inj_top3 inj_top4 inj_bottom0 inj_bottom1 inj_bottom2 inj_bottom3 inj_bottom4 response flag valid vdd 0 kazrace
xresponse response host 0 host_input
xflag flag host 0 host_input
xvalid valid host 0 host_input

.option method=gear reltol=1e-4
* The capacitor nodes of open injector units float behind their switches, held only by
* leakage, and on the drawn core the operating point at slow fails on them. A 1e12 ohm shunt
* on every node (at most 1.3 pA) gives them a path.
.option rshunt=1e12
.tran 10p 64n 0 50p
* The run starts from the sleep operating point with the gated rail held collapsed at 0 V,
* since with the rail floating the operating point does not converge at the slow corner.
.ic v(xdut.vgated)=0
.save v(sleep) v(clk) v(valid) v(response) v(xdut.vgated) v(xdut.ready) v(xdut.done)
.save v(inj_top0) v(inj_top1) v(inj_top2) v(inj_top3) v(inj_top4) v(inj_bottom0) v(inj_bottom1) v(inj_bottom2) v(inj_bottom3) v(inj_bottom4)
.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(sleep) v(clk) v(valid) v(response) v(xdut.vgated) v(xdut.ready) v(xdut.done) v(inj_top0) v(inj_top1) v(inj_top2) v(inj_top3) v(inj_top4) v(inj_bottom0) v(inj_bottom1) v(inj_bottom2) v(inj_bottom3) v(inj_bottom4)
.endc
.end
