core_offset: drawn core alone, input skew bisected to the main decision's flip
.include cells/kazrace_core.spice

.param launch_ps=0
.param race=0.4n

* SUPPLY
vdd vdd 0 {vdd}

* PATH ENDS
* Each input is driven through 2 kohm, about the output resistance of the chain-end inverter
* at tt, so that a wire added to one input shows as the delay it adds in the macro. The top
* edge leaves at race and the bottom one launch_ps later.
vtop top_source 0 pwl(0 0 {race} 0 {race+60p} {vdd})
vbottom bottom_source 0 pwl(0 0 {race+launch_ps*1p} 0 {race+launch_ps*1p+60p} {vdd})
rtop top_source in_top 2k
rbottom bottom_source in_bottom 2k

* CORE
* The outputs carry the input capacitance of the output register and the done buffer.
xcore in_top in_bottom 0 0 0 0 0 0 0 0 0 0 response_core flag_core done vdd 0 kazrace_core
cresponse response_core 0 1f
cflag flag_core 0 1f
cdone done 0 1.5f

.option method=gear reltol=1e-4
* The capacitor nodes of the injector units float behind their open switches, held only by
* leakage, and at ss, 1.08 V, -40 C the operating point fails on them. A 1e12 ohm shunt on
* every node (at most 1.1 pA) gives them a path.
.option rshunt=1e12

* PREVIOUS DECISION
* Both samplers start from 0, off the hold latches' balance point.
.ic v(xcore.xarbiter.hold_top)=0 v(xcore.xarbiter.hold_bottom)={vdd}
.ic v(xcore.xshadow.hold_top)=0 v(xcore.xshadow.hold_bottom)={vdd}

.save v(vdd) v(xcore.main) v(done)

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
  tran 1p 5n 0 10p
  let last = length(v(vdd)) - 1
  let level = v(xcore.main)[last] / v(vdd)[last]
  let finished = v(done)[last] / v(vdd)[last]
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
