stage_noise: one switch stage held at its inverter's trip point, output noise for the jitter estimate
.include cells/kazrace_stage.spice

* SUPPLY
vgated vgated 0 {vdd}

* STAGE AT ITS TRIP POINT
* Both inputs take the bias, and the next stage loads the output, as in the chain.
vbias bias 0 dc {vdd/2} ac 1
xstage bias bias 0 out_top out_bottom vgated 0 kazrace_stage
xload out_top out_bottom 0 load_top load_bottom vgated 0 kazrace_stage


.control
* TRIP POINT
dc vbias 0.3 0.9 1m
let half = v(vgated)[0] / 2
meas dc trip when v(out_top)=$&half
echo "trip $&trip" > stage_noise.txt
alter vbias dc = $&trip

* NOISE
* The output noise is integrated from 1 GHz, about the inverse of an edge's passage through the
* high-gain region, since slower noise does not move a 50 ps transition by its full DC gain.
noise v(out_top) vbias dec 20 1g 1t
setplot noise2
echo "onoise $&onoise_total" >> stage_noise.txt
.endc
.end
