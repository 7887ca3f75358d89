.subckt kazrace_core in_top in_bottom inj_top0 inj_top1 inj_top2 inj_top3 inj_top4 inj_bottom0 inj_bottom1 inj_bottom2 inj_bottom3 inj_bottom4 response flag done vdd vss

* INJECTORS
xinjector_top in_top inj_top0 inj_top1 inj_top2 inj_top3 inj_top4 vdd vss kazrace_injector
xinjector_bottom in_bottom inj_bottom0 inj_bottom1 inj_bottom2 inj_bottom3 inj_bottom4 vdd vss kazrace_injector

* ARBITER AND SHADOW
xarbiter in_top in_bottom arbiter_clock main q qb vdd vss kazrace_arbiter
xshadow arbiter_clock q qb main shadow flag response done vdd vss kazrace_shadow

.ends
