sleep: whole macro in sleep, clock stopped low, inputs static
.include cells/kazrace_chain.spice
.include cells/kazrace_core.spice
.include cells/kazrace.spice
.include benches/host_input.spice

* SUPPLIES
* The host's drivers and loads have their own supply, so that only the macro draws from vdd.
vdd vdd 0 {vdd}
vhost host 0 {vdd}

* HOST DRIVERS
* Inputs are static, so each is a DC source behind its 200 ohm. The clock is stopped low,
* which leaks 0.2 nA more at the fast corner than stopped high.
vsleep sleep_host 0 {vdd}
vclk clk_host 0 0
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
vinj_top0 inj_top0_host 0 0
vinj_top1 inj_top1_host 0 0
vinj_top2 inj_top2_host 0 0
vinj_top3 inj_top3_host 0 0
vinj_top4 inj_top4_host 0 0
vinj_bottom0 inj_bottom0_host 0 0
vinj_bottom1 inj_bottom1_host 0 0
vinj_bottom2 inj_bottom2_host 0 0
vinj_bottom3 inj_bottom3_host 0 0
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
* The operating point with the rail left floating does not converge at the slow corner, so the
* rail starts at 0 V. At the fast corner it reaches 4.9 mV by the end, against 5.6 mV from a
* converged operating point, and the leakage agrees within 1%.
.tran 1n 4u 0 20n
.ic v(xdut.vgated)=0
.save i(vdd) v(xdut.vgated) i(vsleep) i(vclk) i(vc0) i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9) i(vc10) i(vc11) i(vc12) i(vc13) i(vc14) i(vc15) i(vinj_top0) i(vinj_top1) i(vinj_top2) i(vinj_top3) i(vinj_top4) i(vinj_bottom0) i(vinj_bottom1) i(vinj_bottom2) i(vinj_bottom3) i(vinj_bottom4)
.control
run
* a driver holding a pin low sinks what flows out of it, so both directions count
let input_current = abs(i(vsleep)) + abs(i(vclk)) + abs(i(vc0)) + abs(i(vc1)) + abs(i(vc2)) + abs(i(vc3)) + abs(i(vc4)) + abs(i(vc5)) + abs(i(vc6)) + abs(i(vc7)) + abs(i(vc8)) + abs(i(vc9)) + abs(i(vc10)) + abs(i(vc11)) + abs(i(vc12)) + abs(i(vc13)) + abs(i(vc14)) + abs(i(vc15)) + abs(i(vinj_top0)) + abs(i(vinj_top1)) + abs(i(vinj_top2)) + abs(i(vinj_top3)) + abs(i(vinj_top4)) + abs(i(vinj_bottom0)) + abs(i(vinj_bottom1)) + abs(i(vinj_bottom2)) + abs(i(vinj_bottom3)) + abs(i(vinj_bottom4))
set wr_singlescale
set wr_vecnames
wrdata sleep.txt i(vdd) input_current v(xdut.vgated)
.endc
.end
