energy: whole macro, six responses at code 0 with a mismatch sample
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
.model host_vectors d_source(input_file = "$ROOT/benches/energy.vectors")
adrive [d_sleep d_clk d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_c12 d_c13 d_c14 d_c15 d_inj_top0 d_inj_top1 d_inj_top2 d_inj_top3 d_inj_top4 d_inj_bottom0 d_inj_bottom1 d_inj_bottom2 d_inj_bottom3 d_inj_bottom4] [sleep_host clk_host c0_host c1_host c2_host c3_host c4_host c5_host c6_host c7_host c8_host c9_host c10_host c11_host c12_host c13_host c14_host c15_host inj_top0_host inj_top1_host inj_top2_host inj_top3_host inj_top4_host inj_bottom0_host inj_bottom1_host inj_bottom2_host inj_bottom3_host inj_bottom4_host] host_driver
.model host_driver dac_bridge(out_low = 0 out_high = {vdd} t_rise = 80p t_fall = 80p)

* SOURCE IMPEDANCE
* Inputs that switch carry a meter, so that the charge the host drivers deliver is counted too.
rsleep sleep_host sleep_meter 200
vmeter_sleep sleep_meter sleep 0
rclk clk_host clk_meter 200
vmeter_clk clk_meter clk 0
rc0 c0_host c0_meter 200
vmeter_c0 c0_meter c0 0
rc1 c1_host c1_meter 200
vmeter_c1 c1_meter c1 0
rc2 c2_host c2_meter 200
vmeter_c2 c2_meter c2 0
rc3 c3_host c3_meter 200
vmeter_c3 c3_meter c3 0
rc4 c4_host c4_meter 200
vmeter_c4 c4_meter c4 0
rc5 c5_host c5_meter 200
vmeter_c5 c5_meter c5 0
rc6 c6_host c6_meter 200
vmeter_c6 c6_meter c6 0
rc7 c7_host c7_meter 200
vmeter_c7 c7_meter c7 0
rc8 c8_host c8_meter 200
vmeter_c8 c8_meter c8 0
rc9 c9_host c9_meter 200
vmeter_c9 c9_meter c9 0
rc10 c10_host c10_meter 200
vmeter_c10 c10_meter c10 0
rc11 c11_host c11_meter 200
vmeter_c11 c11_meter c11 0
rc12 c12_host c12_meter 200
vmeter_c12 c12_meter c12 0
rc13 c13_host c13_meter 200
vmeter_c13 c13_meter c13 0
rc14 c14_host c14_meter 200
vmeter_c14 c14_meter c14 0
rc15 c15_host c15_meter 200
vmeter_c15 c15_meter c15 0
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
.tran 10p 126n 0 10p
.save v(clk) v(xdut.done) v(valid) i(vdd) i(vmeter_sleep) i(vmeter_clk) i(vmeter_c0) i(vmeter_c1) i(vmeter_c2) i(vmeter_c3) i(vmeter_c4) i(vmeter_c5) i(vmeter_c6) i(vmeter_c7) i(vmeter_c8) i(vmeter_c9) i(vmeter_c10) i(vmeter_c11) i(vmeter_c12) i(vmeter_c13) i(vmeter_c14) i(vmeter_c15)
.control
run
set wr_singlescale
set wr_vecnames
wrdata energy.txt v(clk) v(xdut.done) v(valid) i(vdd) i(vmeter_sleep) i(vmeter_clk) i(vmeter_c0) i(vmeter_c1) i(vmeter_c2) i(vmeter_c3) i(vmeter_c4) i(vmeter_c5) i(vmeter_c6) i(vmeter_c7) i(vmeter_c8) i(vmeter_c9) i(vmeter_c10) i(vmeter_c11) i(vmeter_c12) i(vmeter_c13) i(vmeter_c14) i(vmeter_c15)
.endc
.end
