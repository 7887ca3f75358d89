race: whole macro, eight responses with a mismatch sample
.include cells/kazrace_chain.spice
.include cells/kazrace_core.spice
.include cells/kazrace.spice
.include benches/host_input.spice

* SUPPLIES
* The host's loads have their own supply, so that only the macro draws from vdd.
vdd vdd 0 {vdd}
vhost host 0 {vdd}

* HOST
ahost [d_sleep d_clk d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_c12 d_c13 d_c14 d_c15 d_inj_top0 d_inj_top1 d_inj_top2 d_inj_top3 d_inj_top4 d_inj_bottom0 d_inj_bottom1 d_inj_bottom2 d_inj_bottom3 d_inj_bottom4] host_vectors
.model host_vectors d_source(input_file = "$ROOT/benches/race.vectors")
adrive [d_sleep d_clk d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_c12 d_c13 d_c14 d_c15 d_inj_top0 d_inj_top1 d_inj_top2 d_inj_top3 d_inj_top4 d_inj_bottom0 d_inj_bottom1 d_inj_bottom2 d_inj_bottom3 d_inj_bottom4] [sleep_host clk_host c0_host c1_host c2_host c3_host c4_host c5_host c6_host c7_host c8_host c9_host c10_host c11_host c12_host c13_host c14_host c15_host inj_top0_host inj_top1_host inj_top2_host inj_top3_host inj_top4_host inj_bottom0_host inj_bottom1_host inj_bottom2_host inj_bottom3_host inj_bottom4_host] host_driver
.model host_driver dac_bridge(out_low = 0 out_high = {vdd} t_rise = 80p t_fall = 80p)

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

* The macro starts in sleep with the gated rail collapsed, as at power-on. With the rail left
* floating the operating point does not converge at the slow corner.
.ic v(xdut.vgated)=0
.tran 10p 166n 0 10p
.save v(clk) v(response) v(flag) v(valid) v(xdut.path_top) v(xdut.path_bottom) v(xdut.done) v(xdut.vgated)
.save v(xdut.xcore.main) v(xdut.xcore.shadow)
.save v(inj_top0) v(inj_top1) v(inj_top2) v(inj_top3) v(inj_top4) v(inj_bottom0) v(inj_bottom1) v(inj_bottom2) v(inj_bottom3) v(inj_bottom4)
.control
run
set wr_singlescale
set wr_vecnames
wrdata race.txt v(clk) v(response) v(flag) v(valid) v(xdut.path_top) v(xdut.path_bottom) v(xdut.done) v(xdut.vgated) v(xdut.xcore.main) v(xdut.xcore.shadow) v(inj_top0) v(inj_top1) v(inj_top2) v(inj_top3) v(inj_top4) v(inj_bottom0) v(inj_bottom1) v(inj_bottom2) v(inj_bottom3) v(inj_bottom4)
.endc
.end
