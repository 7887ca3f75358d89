.subckt kazrace clk sleep c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 inj_top0 inj_top1 inj_top2 inj_top3 inj_top4 inj_bottom0 inj_bottom1 inj_bottom2 inj_bottom3 inj_bottom4 response flag valid vdd vss

* ALWAYS ON
xpower clk sleep response_gated flag_gated valid_gated done ready response flag valid vdd vgated vss kazrace_power

* GATED
xcontrol clk ready response_core flag_core done launch response_gated flag_gated valid_gated vgated vss kazrace_control
xchain launch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 path_top path_bottom vgated vss kazrace_chain
xcore path_top path_bottom inj_top0 inj_top1 inj_top2 inj_top3 inj_top4 inj_bottom0 inj_bottom1 inj_bottom2 inj_bottom3 inj_bottom4 response_core flag_core done vgated vss kazrace_core
.ends
