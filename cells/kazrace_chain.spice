.subckt kazrace_chain launch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 out_top out_bottom vdd vss
xstage0 launch launch c0 top1 bottom1 vdd vss kazrace_stage
xstage1 top1 bottom1 c1 top2 bottom2 vdd vss kazrace_stage
xstage2 top2 bottom2 c2 top3 bottom3 vdd vss kazrace_stage
xstage3 top3 bottom3 c3 top4 bottom4 vdd vss kazrace_stage
xstage4 top4 bottom4 c4 top5 bottom5 vdd vss kazrace_stage
xstage5 top5 bottom5 c5 top6 bottom6 vdd vss kazrace_stage
xstage6 top6 bottom6 c6 top7 bottom7 vdd vss kazrace_stage
xstage7 top7 bottom7 c7 top8 bottom8 vdd vss kazrace_stage
xstage8 top8 bottom8 c8 top9 bottom9 vdd vss kazrace_stage
xstage9 top9 bottom9 c9 top10 bottom10 vdd vss kazrace_stage
xstage10 top10 bottom10 c10 top11 bottom11 vdd vss kazrace_stage
xstage11 top11 bottom11 c11 top12 bottom12 vdd vss kazrace_stage
xstage12 top12 bottom12 c12 top13 bottom13 vdd vss kazrace_stage
xstage13 top13 bottom13 c13 top14 bottom14 vdd vss kazrace_stage
xstage14 top14 bottom14 c14 top15 bottom15 vdd vss kazrace_stage
xstage15 top15 bottom15 c15 out_top out_bottom vdd vss kazrace_stage
.ends
