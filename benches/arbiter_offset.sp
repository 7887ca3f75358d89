arbiter_offset: core on the gated rail, launch skew bisected to the main and shadow flips beside a racing chain
.include cells/kazrace_chain.spice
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
* The top edge leaves at race, the bottom one launch_ps later. The aggressor chain starts
* with the top edge, so the core decides while the chain draws current from the gated rail.
vtop top_source 0 pwl(0 0 {race} 0 {race+60p} {vdd})
vbottom bottom_source 0 pwl(0 0 {race+launch_ps*1p} 0 {race+launch_ps*1p+60p} {vdd})
vaggressor aggressor_source 0 pwl(0 0 {race} 0 {race+60p} {vdd})
rtop top_source launch_top 200
rbottom bottom_source launch_bottom 200
raggressor aggressor_source launch_aggressor 200

* CHAIN END
xstage14 launch_top launch_bottom 0 top15 bottom15 vgated 0 kazrace_stage
xstage15 top15 bottom15 0 in_top in_bottom vgated 0 kazrace_stage

* CORE
xcore in_top in_bottom 0 0 0 0 0 0 0 0 0 0 response_core flag_core done vgated 0 kazrace_core
xcontrol clk ready response_core flag_core done launch response_gated flag_gated valid_gated vgated 0 kazrace_control

* AGGRESSOR CHAIN
* Its ends carry an injector each, as the core inputs do.
xaggressor launch_aggressor 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 aggressor_top aggressor_bottom vgated 0 kazrace_chain
xload_top aggressor_top 0 0 0 0 0 vgated 0 kazrace_injector
xload_bottom aggressor_bottom 0 0 0 0 0 vgated 0 kazrace_injector

.option method=gear reltol=1e-4
* The capacitor nodes of open injector units float behind their switches, held only by
* leakage, and at ss, 1.32 V, -40 C the operating point fails on them. A 1e12 ohm shunt on
* every node (at most 1.3 pA) gives them a path.
.option rshunt=1e12

* PREVIOUS DECISION
* Both samplers start from 0, so that the flips are found from one state and the operating
* point stays off the hold latches' balance point.
.ic v(xcore.xarbiter.hold_top)=0 v(xcore.xarbiter.hold_bottom)={vdd}
.ic v(xcore.xshadow.hold_top)=0 v(xcore.xshadow.hold_bottom)={vdd}

* ALWAYS-ON LATCHES
* Set as after a release from sleep with clk low: armed, the others cleared.
.ic v(xpower.armed)={vdd} v(xpower.armed_b)=0 v(ready)=0 v(xpower.ready_b)={vdd}
.ic v(xpower.started)=0 v(xpower.started_b)={vdd} v(xpower.valid_latch)=0 v(xpower.valid_latch_b)={vdd}

.save v(vgated) v(in_top) v(in_bottom) v(xcore.q) v(xcore.qb) v(xcore.arbiter_clock) v(xcore.main) v(xcore.shadow) v(response_core) v(flag_core) v(done)

.control
set wr_singlescale
set wr_vecnames
setplot const

* BISECTION
* Each race is one transient from the operating point. Races at -1 and +1 ps come first,
* then -span and +span where they do not bracket both flips. A span end with the wrong
* decision ends the search, and the record then shows no flip. Each bracket is halved down
* to the resolution, and while the two still overlap their common part is halved down to
* the finest step. A disagreement window narrower than 1e-3 ps would lie far inside the
* thermal jitter of a race, so the search stops there. Each race runs to 2.8 ns, because the
* shadow sampler of the drawn core decides at about 2.3 ns at slow.
let span = 20
let resolution = 2e-3
let finest = 1e-3
let low_main = -span
let high_main = span
let low_shadow = -span
let high_shadow = span
let low_checked = 0
let high_checked = 0
let races = 0
let searching = 1
echo "span $&span resolution $&resolution" > bisect.txt
while searching gt 0
  let low_common = max(low_main, low_shadow)
  let high_common = min(high_main, high_shadow)
  if races eq 0
    let probe = -1
  else
    if races eq 1
      let probe = 1
    else
      let next_low = 0
      if low_checked eq 0
        if min(low_main, low_shadow) le -span
          let next_low = 1
        end
      end
      let next_high = 0
      if high_checked eq 0
        if max(high_main, high_shadow) ge span
          let next_high = 1
        end
      end
      if next_low gt 0
        let probe = -span
        let low_checked = 1
      else
        if next_high gt 0
          let probe = span
          let high_checked = 1
        else
          if max(low_main - high_main, low_shadow - high_shadow) ge 0
            let searching = 0
          end
          if high_main - low_main gt resolution
            let probe = (low_main + high_main) / 2
          else
            if high_shadow - low_shadow gt resolution
              let probe = (low_shadow + high_shadow) / 2
            else
              if high_common - low_common gt finest
                let probe = (low_common + high_common) / 2
              else
                let searching = 0
              end
            end
          end
        end
      end
    end
  end
  if searching gt 0
    alterparam launch_ps = $&probe
    reset
    tran 1p 2.8n 0 10p
    let last = length(v(vgated)) - 1
    let rail = v(vgated)[last]
    let main_bit = v(xcore.main)[last] gt rail / 2
    let shadow_bit = v(xcore.shadow)[last] gt rail / 2
    echo "race $&probe $&main_bit $&shadow_bit" >> bisect.txt
    if main_bit gt 0
      let high_main = min(high_main, probe)
    else
      let low_main = max(low_main, probe)
    end
    if shadow_bit gt 0
      let high_shadow = min(high_shadow, probe)
    else
      let low_shadow = max(low_shadow, probe)
    end
    let races = races + 1
    if races gt 60
      let searching = 0
    end
    destroy all
  end
end

* MIDWAY RACE
* Run with the bisection's own time step, since inside the metastable window the decision
* follows the solver's steps.
let midway = (low_main + high_main + low_shadow + high_shadow) / 4
echo "midway $&midway" >> bisect.txt
alterparam launch_ps = $&midway
reset
tran 1p 2.8n 0 10p
wrdata offset.txt v(vgated) v(in_top) v(in_bottom) v(xcore.q) v(xcore.qb) v(xcore.arbiter_clock) v(xcore.main) v(xcore.shadow) v(response_core) v(flag_core) v(done)
.endc
.end
