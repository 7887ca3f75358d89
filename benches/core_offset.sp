core_offset: drawn core on the gated rail, launch skew bisected to the main decision's flip
.include cells/kazrace_core.spice

.param launch_ps=0
.param race=0.4n

* SUPPLY AND HEADER
vdd vdd 0 {vdd}
vsleep sleep_host 0 0
rsleep sleep_host sleep 200
vclk clk_host 0 pwl(0 0 50p 0 120p {vdd} {race-70p} {vdd} {race} 0)
rclk clk_host clk 200
xpower clk sleep response_gated flag_gated valid_gated done ready response flag valid vdd vgated 0 kazrace_power

* LAUNCH
* The top edge leaves at race and the bottom one launch_ps later, through two chain-end stages.
vtop top_source 0 pwl(0 0 {race} 0 {race+60p} {vdd})
vbottom bottom_source 0 pwl(0 0 {race+launch_ps*1p} 0 {race+launch_ps*1p+60p} {vdd})
rtop top_source launch_top 200
rbottom bottom_source launch_bottom 200
xstage14 launch_top launch_bottom 0 top15 bottom15 vgated 0 kazrace_stage
xstage15 top15 bottom15 0 in_top in_bottom vgated 0 kazrace_stage

* CORE
xcore in_top in_bottom 0 0 0 0 0 0 0 0 0 0 response_core flag_core done vgated 0 kazrace_core
xcontrol clk ready response_core flag_core done launch response_gated flag_gated valid_gated vgated 0 kazrace_control

.option method=gear reltol=1e-4

* PREVIOUS DECISION
* Both samplers start from 0, off the hold latches' balance point.
.ic v(xcore.xarbiter.hold_top)=0 v(xcore.xarbiter.hold_bottom)={vdd}
.ic v(xcore.xshadow.hold_top)=0 v(xcore.xshadow.hold_bottom)={vdd}

.save v(vgated) v(xcore.main) v(done)

.control
setplot const

* BISECTION
* Each race is one transient from the operating point. The first two races must bracket the flip
* and every race must end with main and done at full levels, or no offset is printed.
let low = -20
let high = 20
let resolution = 0.01
let races = 0
let broken = 0
while races lt 40
  if races eq 0
    let probe = low
  else
    if races eq 1
      let probe = high
    else
      if high - low le resolution
        break
      end
      let probe = (low + high) / 2
    end
  end
  alterparam launch_ps = $&probe
  reset
  tran 1p 8n 0 10p
  let last = length(v(vgated)) - 1
  let level = v(xcore.main)[last] / v(vgated)[last]
  let finished = v(done)[last] / v(vgated)[last]
  if finished lt 0.9
    let broken = 1
  end
  if level gt 0.9
    if races eq 0
      let broken = 1
    end
    let high = probe
  else
    if level lt 0.1
      if races eq 1
        let broken = 1
      end
      let low = probe
    else
      let broken = 1
    end
  end
  echo "race $&probe main $&level done $&finished"
  let races = races + 1
  destroy all
  if broken gt 0
    break
  end
end
if broken eq 0
  if high - low le resolution
    let offset = (low + high) / 2
    echo "offset_ps = $&offset"
  end
end
.endc
.end
