strike: core on the gated rail, a charge strike flips the NAND latch between the main and the shadow sample
.include cells/kazrace_core.spice
.include benches/host_input.spice

.param skew_ps=20
.param race=0.4n
.param sample=9n
.param strike_at=0.6n
.param strike_on=1
.param strike_fc=200
.param strike_ps=10

* SUPPLIES
* The host's loads have their own supply, so that only the macro draws from vdd.
vdd vdd 0 {vdd}
vhost host 0 {vdd}

* HOST
* clk rises to set ready, falls at the race and rises again sample after it, which is when
* the host reads the pins.
vsleep sleep_host 0 0
rsleep sleep_host sleep 200
vclk clk_host 0 pwl(0 0 50p 0 120p {vdd} {race-70p} {vdd} {race} 0 {race+sample-80p} 0 {race+sample} {vdd})
rclk clk_host clk 200
xpower clk sleep response_gated flag_gated valid_gated done ready response flag valid vdd vgated 0 kazrace_power
xresponse response host 0 host_input
xflag flag host 0 host_input
xvalid valid host 0 host_input

* LAUNCH
* The top edge leaves at race, the bottom one skew_ps later. No racing chain shares the rail:
* the strike's charge, not the rail droop, decides this bench.
vtop top_source 0 pwl(0 0 {race} 0 {race+60p} {vdd})
vbottom bottom_source 0 pwl(0 0 {race+skew_ps*1p} 0 {race+skew_ps*1p+60p} {vdd})
rtop top_source launch_top 200
rbottom bottom_source launch_bottom 200

* CHAIN END
xstage14 launch_top launch_bottom 0 top15 bottom15 vgated 0 kazrace_stage
xstage15 top15 bottom15 0 in_top in_bottom vgated 0 kazrace_stage

* CORE
xcore in_top in_bottom 0 0 0 0 0 0 0 0 0 0 response_core flag_core done vgated 0 kazrace_core
xcontrol clk ready response_core flag_core done launch response_gated flag_gated valid_gated vgated 0 kazrace_control

* STRIKE
* A trapezoid of strike_fc over strike_ps plus 5 ps edges drains the latch node that the
* race left high, as the charge collected by an off nMOS drain would: qb when the top path
* wins, q when the bottom one does. Each node has a meter so that the pulse is measured.
* 100 fC left the latch unflipped at the fast corner, where the feedback pMOS is strongest,
* so the strike carries twice that.
.param strike_peak={strike_on*strike_fc*1f/(strike_ps*1p+5p)}
vmeter_q xcore.q strike_q 0
vmeter_qb xcore.qb strike_qb 0
istrike_q strike_q 0 pwl(0 0 {strike_at} 0 {strike_at+5p} {skew_ps < 0 ? strike_peak : 0} {strike_at+5p+strike_ps*1p} {skew_ps < 0 ? strike_peak : 0} {strike_at+10p+strike_ps*1p} 0)
istrike_qb strike_qb 0 pwl(0 0 {strike_at} 0 {strike_at+5p} {skew_ps > 0 ? strike_peak : 0} {strike_at+5p+strike_ps*1p} {skew_ps > 0 ? strike_peak : 0} {strike_at+10p+strike_ps*1p} 0)

.option method=gear reltol=1e-4
* The capacitor nodes of open injector units float behind their switches, held only by
* leakage, and at ss, 1.32 V, -40 C the operating point fails on them. A 1e12 ohm shunt on
* every node (at most 1.3 pA) gives them a path.
.option rshunt=1e12

* PRESET STATES
* main starts against the race's decision and shadow with it, so that both must switch, and
* the output register holds the response the race gives and a flag of 0, so that both pins
* must switch too. The always-on latches start as after a release from sleep with clk low.
.ic v(xcore.xarbiter.hold_top)={skew_ps > 0 ? 0 : vdd} v(xcore.xarbiter.hold_bottom)={skew_ps > 0 ? vdd : 0}
.ic v(xcore.xshadow.hold_top)={skew_ps > 0 ? vdd : 0} v(xcore.xshadow.hold_bottom)={skew_ps > 0 ? 0 : vdd}
.ic v(xcontrol.response_slave)={skew_ps > 0 ? 0 : vdd} v(xcontrol.flag_slave)={vdd}
.ic v(xpower.armed)={vdd} v(xpower.armed_b)=0 v(ready)=0 v(xpower.ready_b)={vdd}
.ic v(xpower.started)=0 v(xpower.started_b)={vdd} v(xpower.valid_latch)=0 v(xpower.valid_latch_b)={vdd}

.save v(vgated) v(clk) v(in_top) v(in_bottom) v(xcore.q) v(xcore.qb) v(xcore.arbiter_clock) v(xcore.xshadow.shadow_clock)
.save v(xcore.main) v(xcore.shadow) v(done) v(response) v(flag) v(valid) i(vmeter_q) i(vmeter_qb)
.save v(xcore.xarbiter.sense_top) v(xcore.xarbiter.sense_bottom) v(main_split)

* MAIN DECISION PROBE
* The main sampler has decided once one sense node has fallen and the other stays up.
bmain_split main_split 0 v=abs(v(xcore.xarbiter.sense_top)-v(xcore.xarbiter.sense_bottom))

.control
set wr_singlescale
set wr_vecnames

* RACES
* For each sign of skew a race with no charge times the strike: it begins 3 ps after the main
* sampler has decided. main itself reaches its full level only after its hold latch and output
* inverter, which at the slow corner is after the shadow clock. The struck race then repeats
* it with the charge.
echo "races at launch skews in ps" > strike.txt
foreach skew 20 -20
  alterparam skew_ps = $skew
  alterparam strike_on = 0
  reset
  tran 1p 3.0n 0 2p
  let rail = v(vgated)[length(v(vgated)) - 1]
  let half = rail / 2
  let split = 0.9 * rail
  meas tran main_decided when v(main_split)=$&split rise=1
  meas tran shadow_rise when v(xcore.xshadow.shadow_clock)=$&half rise=1
  let strike_time = main_decided + 3p
  set strike_start = "$&strike_time"
  echo "probe at $skew ps: main decided at $&main_decided s, shadow clock at $&shadow_rise s"
  destroy all

  alterparam strike_on = 1
  alterparam strike_at = $strike_start
  reset
  tran 1p 9.6n 0 5p
  wrdata strike_{$skew}.txt v(vgated) v(clk) v(in_top) v(in_bottom) v(xcore.q) v(xcore.qb) v(xcore.arbiter_clock) v(xcore.xshadow.shadow_clock) v(xcore.main) v(xcore.shadow) v(done) v(response) v(flag) v(valid) i(vmeter_q) i(vmeter_qb) v(xcore.xarbiter.sense_top) v(xcore.xarbiter.sense_bottom)
  echo "race $skew strike_{$skew}.txt" >> strike.txt
  destroy all
end
.endc
.end
