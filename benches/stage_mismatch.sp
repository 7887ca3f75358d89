stage_mismatch: 24 switch stages in a chain, each timed from its own input crossings
.include cells/kazrace_stage.spice

.param challenge=0
.param rise_at=0.3n
.param fall_at=1.1n

* SUPPLY
vgated vgated 0 {vdd}

* LAUNCH
* The falling edge follows 0.8 ns behind the rising one, about six stage delays at slow.
vlaunch launch_source 0 pwl(0 0 {rise_at} 0 {rise_at+60p} {vdd} {fall_at} {vdd} {fall_at+60p} 0)
rlaunch launch_source launch 200

* CHALLENGE
* Each stage has its own 200 ohm feed, as each challenge bit has in the macro.
vchallenge challenge_source 0 {challenge*vdd}
rchallenge0 challenge_source challenge0 200
rchallenge1 challenge_source challenge1 200
rchallenge2 challenge_source challenge2 200
rchallenge3 challenge_source challenge3 200
rchallenge4 challenge_source challenge4 200
rchallenge5 challenge_source challenge5 200
rchallenge6 challenge_source challenge6 200
rchallenge7 challenge_source challenge7 200
rchallenge8 challenge_source challenge8 200
rchallenge9 challenge_source challenge9 200
rchallenge10 challenge_source challenge10 200
rchallenge11 challenge_source challenge11 200
rchallenge12 challenge_source challenge12 200
rchallenge13 challenge_source challenge13 200
rchallenge14 challenge_source challenge14 200
rchallenge15 challenge_source challenge15 200
rchallenge16 challenge_source challenge16 200
rchallenge17 challenge_source challenge17 200
rchallenge18 challenge_source challenge18 200
rchallenge19 challenge_source challenge19 200
rchallenge20 challenge_source challenge20 200
rchallenge21 challenge_source challenge21 200
rchallenge22 challenge_source challenge22 200
rchallenge23 challenge_source challenge23 200
rchallenge24 challenge_source challenge24 200
rchallenge25 challenge_source challenge25 200

* STAGES
* Stage 0 drives the first stage timed and stage 25 loads the last. Every instance draws its
* own mismatch, and each stage is timed from its own inputs, so a driver's mismatch cancels.
xstage0 launch launch challenge0 top1 bottom1 vgated 0 kazrace_stage
xstage1 top1 bottom1 challenge1 top2 bottom2 vgated 0 kazrace_stage
xstage2 top2 bottom2 challenge2 top3 bottom3 vgated 0 kazrace_stage
xstage3 top3 bottom3 challenge3 top4 bottom4 vgated 0 kazrace_stage
xstage4 top4 bottom4 challenge4 top5 bottom5 vgated 0 kazrace_stage
xstage5 top5 bottom5 challenge5 top6 bottom6 vgated 0 kazrace_stage
xstage6 top6 bottom6 challenge6 top7 bottom7 vgated 0 kazrace_stage
xstage7 top7 bottom7 challenge7 top8 bottom8 vgated 0 kazrace_stage
xstage8 top8 bottom8 challenge8 top9 bottom9 vgated 0 kazrace_stage
xstage9 top9 bottom9 challenge9 top10 bottom10 vgated 0 kazrace_stage
xstage10 top10 bottom10 challenge10 top11 bottom11 vgated 0 kazrace_stage
xstage11 top11 bottom11 challenge11 top12 bottom12 vgated 0 kazrace_stage
xstage12 top12 bottom12 challenge12 top13 bottom13 vgated 0 kazrace_stage
xstage13 top13 bottom13 challenge13 top14 bottom14 vgated 0 kazrace_stage
xstage14 top14 bottom14 challenge14 top15 bottom15 vgated 0 kazrace_stage
xstage15 top15 bottom15 challenge15 top16 bottom16 vgated 0 kazrace_stage
xstage16 top16 bottom16 challenge16 top17 bottom17 vgated 0 kazrace_stage
xstage17 top17 bottom17 challenge17 top18 bottom18 vgated 0 kazrace_stage
xstage18 top18 bottom18 challenge18 top19 bottom19 vgated 0 kazrace_stage
xstage19 top19 bottom19 challenge19 top20 bottom20 vgated 0 kazrace_stage
xstage20 top20 bottom20 challenge20 top21 bottom21 vgated 0 kazrace_stage
xstage21 top21 bottom21 challenge21 top22 bottom22 vgated 0 kazrace_stage
xstage22 top22 bottom22 challenge22 top23 bottom23 vgated 0 kazrace_stage
xstage23 top23 bottom23 challenge23 top24 bottom24 vgated 0 kazrace_stage
xstage24 top24 bottom24 challenge24 top25 bottom25 vgated 0 kazrace_stage
xstage25 top25 bottom25 challenge25 top26 bottom26 vgated 0 kazrace_stage

.option method=gear reltol=1e-4

.save v(vgated) v(launch) v(top1) v(top2) v(top3) v(top4) v(top5) v(top6) v(top7) v(top8) v(top9)
+ v(top10) v(top11) v(top12) v(top13) v(top14) v(top15) v(top16) v(top17) v(top18) v(top19) v(top20)
+ v(top21) v(top22) v(top23) v(top24) v(top25) v(bottom1) v(bottom2) v(bottom3) v(bottom4)
+ v(bottom5) v(bottom6) v(bottom7) v(bottom8) v(bottom9) v(bottom10) v(bottom11) v(bottom12)
+ v(bottom13) v(bottom14) v(bottom15) v(bottom16) v(bottom17) v(bottom18) v(bottom19) v(bottom20)
+ v(bottom21) v(bottom22) v(bottom23) v(bottom24) v(bottom25)

.control
set wr_singlescale
set wr_vecnames

* BOTH SETTINGS
echo "stage runs at challenge levels" > stage_mismatch.txt
foreach challenge 0 1
  alterparam challenge = $challenge
  reset
  tran 1p 5.6n 0 5p
  wrdata stage_mismatch_{$challenge}.txt v(vgated) v(launch) v(top1) v(top2) v(top3) v(top4) v(top5) v(top6) v(top7) v(top8) v(top9) v(top10) v(top11) v(top12) v(top13) v(top14) v(top15) v(top16) v(top17) v(top18) v(top19) v(top20) v(top21) v(top22) v(top23) v(top24) v(top25) v(bottom1) v(bottom2) v(bottom3) v(bottom4) v(bottom5) v(bottom6) v(bottom7) v(bottom8) v(bottom9) v(bottom10) v(bottom11) v(bottom12) v(bottom13) v(bottom14) v(bottom15) v(bottom16) v(bottom17) v(bottom18) v(bottom19) v(bottom20) v(bottom21) v(bottom22) v(bottom23) v(bottom24) v(bottom25)
  echo "race $challenge stage_mismatch_{$challenge}.txt" >> stage_mismatch.txt
  destroy all
end
.endc
.end
