# kazrace datasheet

kazrace is a delay-race arbiter PUF macro for IHP SG13G2. Once per 20 ns clock cycle a rising edge races
down two paths of 16 transmission-gate switch stages, each stage steered straight or crossed by one
challenge bit, and a cross-coupled NAND arbiter decides which edge arrived first. The response is 1 when
the edge on the top path wins. A Razor-style shadow sampler reads the arbiter again after an inverter
delay line (470 ps at tt in the CI run of 2e25a6c, extracted core). When the two disagree, flag is raised
and the shadow decision is sent out in place of the main one. For production test, a 5-bit
binary-weighted injector of MOS gate capacitors on each path end shifts the skew in 63 signed steps. Every
device in the race path is a 1.2 V sg13_lv device, and a thick-oxide sg13_hv pMOS header switches the
gated rail off in sleep. No trim is applied.

```
            c0..c15                          inj_top0..4     inj_bottom0..4
               |                                  |                |
clk ---+--> control --launch--> chain ==path_top==>+---- core (drawn) ---------------+
       |      ^  |    16 stages      ==path_bottom=>| injector_top   injector_bottom  |
       |      |  |                                  | arbiter  -->  shadow, flag, mux |
       |      |  +<------ response_core, flag_core, done --------------------------+
       |      |  |
sleep -+--> power (always on): hv pMOS header, ready latch, valid latch, isolation
              |    --> response, flag, valid (pins)              vdd --> vgated
```

The core (both injectors, the arbiter and the shadow sampler) is drawn in Magic with its two halves
mirrored about the centre line.

![core layout](kazrace_core.png)

## Pins

| pin | direction | function |
|---|---|---|
| clk | in | 50 MHz, 45 to 55% duty. A race is launched on each falling edge |
| sleep | in | high: header off, outputs isolated low. Must be high at power-on |
| c0..c15 | in | challenge, changed after clk rises and held until the next rise |
| inj_top0..4 | in | injector code on the top path, binary weighted (bit 4 is 16 units) |
| inj_bottom0..4 | in | injector code on the bottom path |
| response | out | 1 when the top edge won |
| flag | out | main and shadow samplers disagreed. response then carries the shadow decision |
| valid | out | high once a response has been taken since wake, low in sleep. It is not a strobe: response and flag are sampled at the clk rise |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

The injector codes must be 0 outside test mode and static while a race runs. In test mode one of the two
codes is 0 and the other sets the step.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| clk frequency | | 50 | 50 | MHz |
| clk duty (high share) | 45 | | 55 | % |

The specification's figures are held at three corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and
fast (ff, 1.32 V, 85 C), with the wire and capacitor corners that go with them. In the testbenches every
input is driven through 200 ohm with 60 to 80 ps edges, and each output pin drives a host input gate on
the host's own supply.

## Operation

### One response

A response takes one clk cycle. The host sets the challenge (and in test mode the injector codes) after
clk rises. The falling clk edge launches the race, the core decides, and the core's done clocks response
and flag into the output register. The host samples response and flag at the next clk rise.

| event | tt | slow | fast |
|---|---|---|---|
| clk rise to response and flag at a full level, 55% duty | 14.79 ns | 17.04 ns | 13.71 ns |
| arbiter clock to the core output at a full level | 0.85 to 1.08 ns | 0.93 to 1.77 ns | 0.61 to 0.76 ns |
| main sample to shadow sample | 470 ps | 728 ps | 344 ps |

The first row includes the 11 ns high phase of a 55% clock, so a response settles 3.8 ns (tt) to 6.0 ns
(slow) after the falling edge. The figures come from the race and arbiter benches of the CI run on the
extracted core (see Electrical characteristics). Only the 55% duty was run.

### Sleep and wake

While sleep is high the header is off, and response, flag and valid are held low by the always-on
isolation. Over a long sleep the gated rail collapses. After a short one the rail has not collapsed, and
the output register and the gated valid flip-flop can keep their state. After sleep falls, ready is set
at the first clk rise that follows a low clk phase, the next falling edge launches the first race, and
valid rises after that race's done. Valid then stays high until the next sleep. Valid can rise before
response and flag reach their new levels, for example after a sleep short enough that the output
register keeps its earlier answer, so the host samples them at the next clk rise.

A release lands anywhere in the cycle, so wake takes up to about two clock cycles plus one race. The wake
bench releases sleep 0.1 ns before and 0.1 ns after a clk rise (the worst phase found is just before a
rise, for the armed latch). In the CI run (wake bench, extracted core, waking from a collapsed rail with
the output register and the valid flip-flop cleared) the gated rail at slow reaches 95% of vdd 6.9 ns
after release, and valid rises 37.7 to 37.9 ns after release against the specification's 50 ns. The
plot shows the release 0.1 ns after a clk rise.

![wake at the slow corner](datasheet_wake.png)

### Test mode and the margin code

In test mode a sequencer outside the macro (kazrace_seq, SystemVerilog) holds one challenge and steps the
injectors through every signed step s = inj_bottom - inj_top from -31 to +31, one race per clk cycle. A
positive step loads the bottom path, so it delays the bottom edge and pushes the response towards 1. The
step at which the response flips is the bit's margin code. A bit whose own skew is far from the arbiter's
offset flips far from step 0.

The sequencer reports, for each challenge:

| output | format |
|---|---|
| margin | signed 6 bits. The first step from -30 to +31 whose response differs from the response at -31. -32 when no step differs |
| noisy | 1 when the response changed more than once during the sweep |
| done | high for one clk cycle when margin and noisy are new |

A sweep takes 63 clk cycles (1.26 us at 50 MHz). The sequencer takes the next challenge during the last
step, so sweeps can follow back to back. Outside test mode the sequencer passes the host's challenge
straight to c0..c15 and holds both injector codes at 0.

In the CI run (injector bench, extracted core) one step is 1.7 to 2.9 ps over the three corners, and the
range from step -31 to +31 spans 118 ps (fast) to 160 ps (slow) of skew. The plot below shows the skew at
the core inputs against the signed step from that run.

![injector sweep](datasheet_injector.png)

## Electrical characteristics

Unless a row says otherwise, every figure comes from the CI run of commit 2e25a6c (`signoff run` on
`signoff/kazrace.toml`), in which the drawn core was simulated from its extraction (parasitics "c") and
the chain, control and power blocks as schematics. This is written "extracted core" below. Mismatch rows
ran on two fixed-seed samples. Where a bench runs at one corner only, the other columns are empty.

| parameter | min | typ (tt) | max | unit | limit | run |
|---|---|---|---|---|---|---|
| challenge (at clk rise) to valid response, 55% duty | 13.70 (fast) | 14.79 | 17.04 (slow) | ns | at most 20 | race, extracted core, 2 samples |
| wrong responses at the pins | | 0 | 0 | | 0 | race, extracted core, 2 samples, 3 corners |
| arbiter clock to core output at a full level, skew 0.5 to 50 ps of either sign | 0.61 (fast) | 0.85 to 1.08 | 1.77 (slow) | ns | at most 2 | arbiter, extracted core |
| flag errors over that sweep | | 0 | 0 | | 0 | arbiter, extracted core |
| NAND latch time constant | 13.1 (fast) | 22.5 | 92.3 (slow) | ps | | tau, extracted core |
| shadow delay less five time constants | 265 (slow) | 357 | | ps | at least 0 | tau, extracted core |
| arbiter offset, core alone | 0.015 | | 0.044 (slow) | ps | within 0.5 | core_offset in `signoff/kazrace_core.toml`, extracted core, nominal |
| injector step | 1.70 (fast) | 1.99 to 2.58 | 2.92 (slow) | ps | 1 to 4 | injector, extracted core |
| injector step at the range crossings | 1.41 (ff, 1.32 V, -40 C) | | 3.48 (ss, 1.08 V, 85 C) | ps | 1 to 4 | injector, extracted core |
| injector range, step -31 to +31 | 118 (fast) | 141 | 160 (slow) | ps | | injector, extracted core |
| injector reversals | | 0 | 0 | | 0 | injector, extracted core |
| path delay, 16 stages, three challenges | 0.80 (fast) | 1.19 to 1.24 | 2.13 (slow) | ns | | chain on commit 73b917b, nominal, extracted core |
| random skew at the arbiter, 1 sigma | | 5.8 | | ps | | race on ten mismatch samples, commit 613a114 (`make race-samples`), extracted core |
| energy per response, test mode off | | 1.65 to 1.70 | | pJ | at most 5 | energy, extracted core, 2 samples |
| of which host input charge | | 0.14 | | pJ | | energy, extracted core |
| sleep current at vdd, 85 C | | | 12.8 (fast) | nA | at most 50 | sleep, extracted core |
| input leakage in sleep, 85 C, clk low, codes 0, six challenge bits high (inputs held high draw more) | | | 3.4 (fast) | nA | | sleep, extracted core |
| sleep release to first valid response | 34.3 (fast) | 34.5 to 34.7 | 37.9 (slow) | ns | at most 50 at slow | wake, extracted core, two release phases |
| gated rail at 95% after release | 3.3 (fast) | 4.3 | 6.9 (slow) | ns | | wake, extracted core |
| gated rail droop during a race | 14.5 (slow) | 17.7 | 24.6 (fast) | mV | | race, extracted core |
| mean inter-chip Hamming distance, 40 seeds, 64 challenges | 49.85 (fast) | 49.96 to 49.98 | 50.08 (slow) | % | 40 to 60 | uniqueness, model, 2 samples |
| model against transistors, path delay | 1.29 (fast) | 1.36 | 1.54 (slow) | % | at most 10 | model_delay, model against the path into the extracted core, nominal |
| model against transistors, skew over 16 challenges | | 0.68 to 0.80 | | | ratio at most 1 | model_skew, model against the path into the extracted core, 2 samples |
| bits with margin over 4 steps that flip across corners | | 0 | | % | at most 2 (stretch) | stability, model, 40 chips, 64 challenges |

The arbiter settle time takes one level for wins of the top path and another for wins of the bottom path at
each corner. At slow the races at +0.5 and +1 ps settle earlier than those at larger positive skews. Near
the decision flip the latch needs longer to resolve, by one time constant for each factor of e that the
skew shrinks.

![arbiter resolution](datasheet_arbiter.png)

The histogram below gives the Hamming distance of every pair of the 40 model chips at tt, on both
mismatch samples of the uniqueness bench in the CI run. No screening is applied.

![model uniqueness](datasheet_hamming.png)

## Known limits

- The shadow sampler's disagreement window is below the solver's resolution, so the disagree_errors row
  (flag 1 and the shadow decision at a bisected skew) is missed with 3 on every sample. The flag's 1 is
  shown by the strike row instead, with a 200 fC charge strike on the latch between the two samples, and
  passes at all three corners.
- Ten held-out mismatch samples at tt gave one wrong response in 60 code-0 races, a skew of -1.50 ps decided
  as + (`make race-samples`, commit 613a114). The core's random offset is not yet below the 1 ps deadband
  that the race bench allows.
- A racing chain next to the core moves an injector step by up to 0.11 ps at ss, 1.08 V, 85 C
  (`make injector-droop`, commit ea05bcd). The largest step goes down there, not up.
- The race bench clocks the macro at 55% duty only. The response time at 45% duty was not run.

## Plots

The PNG files in this folder named datasheet_*.png are made by `doc/plot_datasheet.py` (`make datasheet`)
from the spec folder of a `signoff run` of `signoff/kazrace.toml`. Those committed now are drawn from the CI
run of commit 2e25a6c and show the extracted core with the other blocks as schematics (the uniqueness
histogram shows the model). The core layout
figure is made by `layout/plot_core.py` (`make figure`).
