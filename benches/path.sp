path: the 16-stage path into the extracted core, codes 0, a race for each challenge in one run
.include cells/kazrace_chain.spice
.include cells/kazrace_stage.spice

* LAUNCH, CHALLENGE AND RUN LENGTH
* Written for each run: launch through 200 ohm with 60 ps edges, one pwl source a challenge bit
* through 200 ohm that changes while launch is low, and the .tran line.
.include path_stimulus.spice

* SUPPLY
* The path runs from the supply directly, as the one-stage runs do, so both see one rail.
vgated vgated 0 {vdd}

* PATH AND ITS LOAD
xchain launch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 path_top path_bottom vgated 0 kazrace_chain
xcore path_top path_bottom 0 0 0 0 0 0 0 0 0 0 response_core flag_core done vgated 0 kazrace_core

.option method=gear reltol=1e-4
* The capacitor nodes of open injector units float behind their switches, held only by
* leakage. A 1e12 ohm shunt on every node gives them a path, as in the chain bench.
.option rshunt=1e12

* SAMPLER STATES
* The core is the extracted one, whose inner nets carry flat names.
.ic v(xcore.xarbiter_hold_top)=0 v(xcore.xarbiter_hold_bottom)={vdd}
.ic v(xcore.xshadow_hold_top)=0 v(xcore.xshadow_hold_bottom)={vdd}

.save v(vgated) v(launch) v(xchain.top1) v(xchain.top2) v(xchain.top3) v(xchain.top4) v(xchain.top5)
+ v(xchain.top6) v(xchain.top7) v(xchain.top8) v(xchain.top9) v(xchain.top10) v(xchain.top11)
+ v(xchain.top12) v(xchain.top13) v(xchain.top14) v(xchain.top15) v(xchain.bottom1) v(xchain.bottom2)
+ v(xchain.bottom3) v(xchain.bottom4) v(xchain.bottom5) v(xchain.bottom6) v(xchain.bottom7)
+ v(xchain.bottom8) v(xchain.bottom9) v(xchain.bottom10) v(xchain.bottom11) v(xchain.bottom12)
+ v(xchain.bottom13) v(xchain.bottom14) v(xchain.bottom15) v(path_top) v(path_bottom)

.control
set wr_singlescale
set wr_vecnames
run
wrdata path_waves.txt v(vgated) v(launch) v(xchain.top1) v(xchain.top2) v(xchain.top3) v(xchain.top4) v(xchain.top5) v(xchain.top6) v(xchain.top7) v(xchain.top8) v(xchain.top9) v(xchain.top10) v(xchain.top11) v(xchain.top12) v(xchain.top13) v(xchain.top14) v(xchain.top15) v(xchain.bottom1) v(xchain.bottom2) v(xchain.bottom3) v(xchain.bottom4) v(xchain.bottom5) v(xchain.bottom6) v(xchain.bottom7) v(xchain.bottom8) v(xchain.bottom9) v(xchain.bottom10) v(xchain.bottom11) v(xchain.bottom12) v(xchain.bottom13) v(xchain.bottom14) v(xchain.bottom15) v(path_top) v(path_bottom)
.endc
.end
