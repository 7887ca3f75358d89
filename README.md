# kazrace

kazrace is a delay-race arbiter PUF macro for IHP SG13G2. Once per 20 ns clock cycle a rising edge races
down two paths of 16 transmission-gate switch stages, each steered straight or crossed by one challenge bit,
and a cross-coupled NAND arbiter decides which edge arrived first. The response is 1 when the top edge wins.
A Razor-style shadow sampler reads the arbiter again some 470 ps after the main sampler at tt (over five
latch time constants at every corner). When the two disagree, the error flag is raised and the shadow
decision is sent out in place of the main one. For production test, a 5-bit binary-weighted skew injector
of MOS gate capacitors on each path end shifts the skew in 63 signed steps. Every device in the race path
is a 1.2 V sg13_lv device, and a thick-oxide sg13_hv pMOS header switches the gated rail off in sleep. The
core (both injectors, the arbiter and the shadow) is drawn in Magic, and every bench simulates its
extraction.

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

## Results

The figures below come from the CI run of main at commit 49284b2 on a fresh clone with an empty HOME,
on 2026-12-24 (`.ci/run`, exit 0, 30.9 minutes of wall time on 8 cores). Every transistor bench in
`signoff/kazrace.toml` simulates the extracted core (parasitics "c") with the chain, control and power
blocks as schematics. The model rows compare the SystemVerilog model with those transistor runs. Mismatch
rows ran on two fixed-seed samples. The worst corner, sample or condition is given. Every row and fault
result is the same as in the earlier CI runs at 2e25a6c (23.7 minutes) and b097450 (23.0 minutes), and
the circuit figures as in the runs at afd3689, 8f4bcd8 and a78283a. The commits since 2e25a6c change
documents, plots, comments, row texts, the pending list and the shared Icarus steps of the model
benches, and no netlist line.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_typical (wrong responses) | 0 | 0 | tt, both samples | met |
| function_corners (wrong responses) | 0 | 0 | tt, slow, fast, both samples | met |
| response_time | at most 20 ns | 17.04 ns | slow, sample 2 | met |
| arbiter_settle | at most 2 ns | 1.770 ns | slow, skew 10 ps | met |
| arbiter_flag (flag errors) | 0 | 0 | 14 skews, three corners | met |
| sleep_leakage | at most 50 nA | 12.8 nA | fast | met |
| wake_time | at most 50 ns | 37.73 ns | slow | met |
| energy | at most 5 pJ | 1.70 pJ | tt, sample 2 | met |
| injector_step_min | at least 1 ps | 1.70 ps | fast | met |
| injector_step_max | at most 4 ps | 2.92 ps | slow | met |
| injector_monotonic (reversals) | 0 | 0 | three corners | met |
| injector_step_max_hot (own) | at most 4 ps | 3.48 ps | ss, 1.08 V, 85 C | met |
| injector_step_min_cold (own) | at least 1 ps | 1.41 ps | ff, 1.32 V, -40 C | met |
| arbiter_tau (own) | at most 100 ps | 92.3 ps | slow | met |
| shadow_margin (own) | at least 0 | 265 ps | slow | met |
| strike_errors (own) | 0 | 0 | three corners, skews of +20 and -20 ps, 200 fC | met |
| disagree_errors (own) | 0 | 3 | tt, both samples | missed, pending |
| skew_spread (own) | at least 5 ps | 7.07 ps | tt, sample 1 | met |
| race_droop (own) | at most 60 mV | 24.6 mV | fast, sample 1 | met |
| done_margin (own) | at least 0 | 0.40 ns | fast, skew 50 ps | met |
| early_valid (own) | 0 | 0 | three corners, both release phases | met |
| wake_phases (own) | at most 50 ns | 37.93 ns | slow, release 0.1 ns before a clk rise | met |
| wake_response (own), waking from a collapsed rail with the output register and the valid flip-flop cleared | 0 | 0 | three corners, both release phases | met |
| wake_response_hot (own), waking from a collapsed rail with the output register and the valid flip-flop cleared | 0 | 0 | ss, 1.08 V, 85 C, both release phases | met |
| core_start_slow_high_supply (own) | at most 2 ns | 1.016 ns | ss, 1.32 V, -40 C, skew 0.5 ps | met |
| uniqueness (model) | 40 to 60% | 49.85 to 50.08% | fast sample 1 to slow sample 2 | met |
| model_path_delay | at most 10% | 1.54% | slow | met |
| model_skew (error ratio) | at most 1 | 0.80 | tt, sample 2 | met |
| stable_bit_flips (stretch, model) | at most 2% | 0% | three corners | met |
| sequencer_bench (failures) | 0 | 0 | Icarus, around the model | met |
| sequencer_reset (unknown outputs) | 0 | 0 | Icarus | met |
| sequencer_route (violations) | 0 | 0 | stock flow, detailed route | met |
| sequencer_setup | at least 0 ns | 2.049 ns | worst of slow and fast, 5% derate | met |
| sequencer_hold | at least 0 ns | 0.135 ns | worst of slow and fast, 5% derate | met |

After a short sleep, or when the valid flip-flop comes up set, the response pin was seen settling after
valid rose at tt, slow and fast in runs outside CI, so the wake_response rows fail there; valid is not a
strobe, and the host samples response and flag at the next clk rise.

The verdict of `signoff/kazrace.toml` is SIGNOFF OPEN, with 32 of 33 rows passed and 3 of 4 planted
faults caught (see Planted faults). Both misses are in `signoff/pending`. The drawn core's own
configuration, `signoff/kazrace_core.toml`, gave SIGNOFF PASS in the same run:

| item | limit | figure | status |
|---|---|---|---|
| DRC (kit's KLayout deck) | no marker | none | met |
| LVS against the core's subcircuits | match | match | met |
| arbiter_offset, extracted core alone | within 0.5 ps | 0.044 ps at slow (0.015 to 0.044 ps over three corners) | met |
| fault long_arbiter_input | caught | offset 2.53 to 4.64 ps | caught |

## Set-up and use

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `PDK_ROOT`, Magic,
Netgen and KLayout for the core layout, GNU make, Python 3, and the sign-off command `signoff`, which holds
every figure to the specification and runs DRC, LVS and extraction on the drawn core. Only a run whose
last line is SIGNOFF PASS is signed off. Until the whole specification is built the verdict is not a
pass, and the open items are listed in `signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make macro` | the main job: the whole macro at the typical corner, eight responses on two mismatch samples |
| `.ci/run` | checks the tools, prints `signoff/pending`, then runs `make test`: the unit tests of the measurement scripts, the core layout, and `signoff run` on each configuration in `signoff/` |

Icarus Verilog runs the model and the sequencer's testbenches, and Yosys, OpenROAD and the stock
OpenROAD flow scripts (`FLOW_HOME`) take the sequencer to a routed layout. `.ci/run` fails at once when one
of them is missing.

Other targets are `make bench BENCH=arbiter CORNER=slow SAMPLES=0` (one bench at one corner), `make unit`
(the unit tests alone), `make layout` (the core layout into `build/layout/`), `make figure` (the layout
plot in `doc/`), `make datasheet` (the datasheet's plots from `build/signoff/kazrace/spec`, after a
`signoff run`; it needs matplotlib and installs it with pip when it is missing), and the sweeps outside CI
described under Verification. The datasheet is `doc/datasheet.md`.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, named as the cell.

| cell | rail | contents |
|---|---|---|
| kazrace_stage | gated | two transmission-gate 2:1 muxes, a restoring inverter on each output, the challenge complement |
| kazrace_chain | gated | 16 stages in series, launch into both inputs of stage 0 |
| kazrace_injector | gated | local code drivers and 31 units of a transmission-gate switch and a 0.25 um nMOS gate capacitor; bit k switches 2^k units |
| kazrace_arbiter | gated | NAND latch driven by the path ends, completion gates for the arbiter clock, main sampler reading q against qb |
| kazrace_shadow | gated | delay line, shadow sampler reading q against qb, XOR flag, output mux, done |
| kazrace_core | gated | both injectors, arbiter and shadow (drawn) |
| kazrace_control | gated | clock buffer, launch driver, output register for response and flag, valid flip-flop |
| kazrace_power | always on | sg13_hv pMOS header and driver, gated-rail decoupling, ready and valid latches, output isolation |
| kazrace | both | the macro |

### Pins

| pin | direction | function |
|---|---|---|
| clk | in | 50 MHz, 45 to 55% duty; a race is launched on each falling edge |
| sleep | in | high: header off, outputs isolated low; held high at power-on |
| c0..c15 | in | challenge, changed after clk rises |
| inj_top0..4, inj_bottom0..4 | in | injector codes, 0 outside test mode, static during a race |
| response | out | 1 when the top edge won |
| flag | out | main and shadow disagreed; response is the shadow decision |
| valid | out | a response has been taken since wake |
| vdd, vss | supply | 1.08 to 1.32 V |

## Core layout

`layout/kazrace_core.tcl` draws the core in Magic from the kit's device generators. The two halves are
mirrored about the centre line. Both injectors' units sit in two rows folded about the centre with dummy
units at the row ends, and in_top and in_bottom, like q and qb, are routed as mirrored pairs. Every port is
labelled on metal in the top cell. `make layout` writes `build/layout/` only, and `make figure` draws
`doc/kazrace_core.png` from its GDS with KLayout's Python module.

![core layout](doc/kazrace_core.png)

`signoff/kazrace_core.toml` runs DRC and LVS on the core and holds the nominal arbiter offset on the
extracted core alone (core_offset bench, the core driven through 2 kohm, flip bisected to 0.01 ps). Its
planted fault `tests/faults/long_arbiter_input.patch` detours in_top by about 40 um of Metal4, and the
offset row must catch it. The extracted wiring is 18.1 fF on each path end (matched), 2.7 fF on q and qb
and 11.9 fF on the arbiter clock (extraction with parasitics "c").

## Verification

The benches in `benches/` are plain ngspice decks. The scripts in `measure/` read what a bench writes and
print its figures, and their unit tests are in `tests/cases/`. `signoff/kazrace.toml` holds the benches and
the project's own rows and includes the locked rows of the specification. It lists kazrace_core with its
layout, so every bench simulates the extracted core with the other blocks as schematics. The design review
and its cases are in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.

| bench | circuit | figures |
|---|---|---|
| race | whole macro, two mismatch samples, six code-0 challenges and two at steps of +16 and -16 | wrong_responses, response_time_ns, skew_spread_ps, droop_mv |
| arbiter | core on the header-fed gated rail beside a racing chain, fed by two chain-end stages launched skew_ps apart | settle_ns, flag_errors, done_margin_ns, main, shadow, skew_measured_ps, shadow_delay_ps |
| tau | as arbiter; the decision flip bisected, then races at 0.5, 0.1 and 0.02 ps from it | tau_ps (resolution time per unit of ln(1/skew)), shadow_delay_ps, shadow_margin_ps, flip_ps |
| strike | as arbiter at +20 and -20 ps; a 200 fC charge strike on the latch between the main and the shadow sample | strike_errors (flag pin not 1 or response pin not the shadow decision at the host's sample), strike_fc, main_to_strike_ps, strike_to_shadow_ps |
| arbiter_offset | as arbiter; the main and shadow flips bisected on a mismatch sample and a race midway | disagree_errors, main_flip_ps, shadow_flip_ps |
| injector | as arbiter; signed codes -31 to +31 | step_min_ps, step_max_ps, reversals |
| sleep | whole macro in sleep, clock stopped | leakage_na, input_leakage_na |
| wake | whole macro from the sleep operating point, rail collapsed, released 0.1 ns before and after a clk rise | wake_ns, rail_at_release_v, rail_95_ns, droop_mv, early_valid, response_errors |
| energy | whole macro, codes 0, two mismatch samples, whole cycles | energy_pj, supply_pj, input_pj |
| core_offset | the drawn core alone, driven through 2 kohm (`signoff/kazrace_core.toml`) | offset_ps |
| model_delay | command: one-stage runs on nominal models, the 16-stage path into the core under four challenges, the model | error_pct |
| model_skew | command: the path on a mismatch sample under 4 fitting and 16 further challenges, the model with that chip's fitted stage delays | error_ratio |
| uniqueness | command: one-stage runs, a one-stage mismatch chain on the sample, the model with 40 chip seeds and 64 challenges | hd_pct, and the distance of every pair |
| stability | command: one-stage and mismatch runs at tt, slow and fast, the same 40 model chips at each | flip_pct |
| sequencer_bench | Icarus: the sequencer around the model, directed flips by forced skews and random model chips | failures |
| sequencer_reset | Icarus: every output of the sequencer checked for unknown bits after reset, in both modes | unknown_outputs |
| sequencer_flow | the stock OpenROAD flow to a detailed route, then OpenSTA at the slow and fast Liberty corners with a 5% derate | route_violations, setup_slack_ns, hold_slack_ns |

Two more benches run outside CI from `sweeps/kazrace.toml`: chain (the 16-stage path with its injector
loads into the core, three challenges, nominal and on mismatch samples) and injector_droop (a core behind
two chain-end stages beside a core at the end of a racing chain). The make targets below run the sweeps,
and `doc/corners.md` records their results, the misses among them.

| target | what it runs |
|---|---|
| `make crossings` | tau, strike, injector, sleep, wake, chain and the arbiter at 0.5 ps at the five crossings of the supply and temperature ranges |
| `make injector-droop` | the droop bench at the three corners, at ss, 1.08 V, 85 C and at ff, 1.32 V, -40 C |
| `make race-samples` | the race on ten mismatch samples at tt, with the wrong responses and the skew sigma at the core inputs |

## Model

`model/kazrace_model.sv` is a timed real-number SystemVerilog model of the macro with its digital pins. It
races the two edges through the 16 stages as times, each stage adding its straight or crossed delay per
side, decides the arbiter from the skew at the path ends, and drives response, flag and valid with the
macro's timing. Each stage output is also pulled toward the other output's edge by a small share of the
stage's input skew, which the plan's equations left out. Without that term a model fitted to one chip
missed the chip's own skew by up to 7.3 ps. Every model bench makes its own transistor runs at its
corner (one stage on nominal models, a one-stage mismatch chain, the whole path into the extracted core)
and writes the model's parameter file from them. `doc/model.md` gives the equations, the parameter file
and the benches.

## Test-mode sequencer

`rtl/kazrace_seq.sv` drives c0..c15 and both injector codes from the host's clock. In normal mode it
passes the host challenge through combinationally with the codes at 0. In test mode it races each
challenge once at every signed step from -31 to +31 and returns the first step whose response differs
from the one at -31 as a signed 6-bit margin code, -32 when no flip is seen, with a noisy mark when the
response changes more than once. `doc/sequencer.md` has its ports, timing and constraints. The flow
script `measure/sequencer_flow.py` and the files in `flow/` write to `build/flow/` only.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy, and its row must fail there.

| fault | slip | row | status |
|---|---|---|---|
| long_arbiter_input | in_top detoured by about 40 um of Metal4 in the layout script | arbiter_offset (`signoff/kazrace_core.toml`) | caught |
| skewed_stage | the stage's bottom restoring inverter drawn 1.5 times the top one | uniqueness (a model figure) | caught, 18.0 to 21.6% |
| crossed_gate | the top mux's crossed nMOS driven by the challenge instead of its complement | model_path_delay | not caught, pending |
| thin_oxide_header | the sleep header drawn as sg13_lv_pmos | sleep_leakage | caught, 121.6 nA |
| off_by_one_sweep | the sequencer's sweep starting at -30 | sequencer_bench | caught, 225 failures |

The crossed gate makes falling edges pass the crossed mux through its pMOS alone. Runs of crossed stages
then lose the edge on transistors at tt and slow, so model_delay has no path delay to compare and stops,
which signoff counts as a crash and not a catch. It stays listed in `signoff/pending`, and the thin-oxide
header stands in as the second caught circuit fault.

## Budgets against the plan

Where the drawn core or the chain misses one of the plan's internal budgets, the specification's limit
behind it is still met.

| quantity | budget | figure | run |
|---|---|---|---|
| stage delay, tt | 45 to 60 ps | 75 to 78 ps (missed) | chain bench, tt, nominal, three challenges, extracted core |
| path delay, 16 stages, tt | at most 1.0 ns | 1.19 to 1.24 ns (missed) | the same run |
| path delay, 16 stages, slow | at most 2.0 ns | 2.02 to 2.13 ns (missed) | chain bench, slow, nominal, extracted core |
| random skew at the arbiter, 1 sigma, tt | 5 to 10 ps | 6.4 ps | chain bench, tt, 8 mismatch samples, 3 challenges; 5.8 ps over ten race samples (`doc/corners.md`) |
| arbiter offset, extracted core | within 0.5 ps | 0.044 ps | core_offset in the CI run |
| NAND latch time constant, slow | at most 100 ps | 92.3 ps | tau bench in the CI run |
| challenge to valid response, 55% duty | at most 15 ns | 17.04 ns at slow (missed), 14.8 ns at tt | race bench in the CI run |
| arbiter clock to full level, 0.5 ps, slow | at most 1.2 ns | 1.004 ns | arbiter bench in the CI run |
| shadow delay | five time constants | 470 ps at tt, 728 ps at slow, 344 ps at fast | arbiter and tau benches in the CI run |
| injector step | 2.2 ps tt, 1.5 to 3.2 ps over corners and crossings | 1.99 to 2.58 ps at tt; 1.41 ps at ff, 1.32 V, -40 C and 3.48 ps at ss, 1.08 V, 85 C (missed) | injector bench in the CI run |
| energy per response, tt | at most 2 pJ | 1.70 pJ | energy bench in the CI run |
| gated rail | 95% within 8 ns of release at slow, droop at most 60 mV | 6.87 ns, 24.6 mV | wake and race benches in the CI run |
| wake, slow | at most 35 ns | 37.73 ns (missed) | wake bench in the CI run |
| CI | at most 30 minutes on 8 cores | 30.9 minutes (missed); 23.7 and 23.0 minutes at 2e25a6c and b097450 with the same benches | the CI run |

## Open items

Every row or check still unmet is listed in `signoff/pending`, which CI prints: the disagree_errors row,
the crossed_gate fault (not caught, see Planted faults), the injector droop, the race's mismatch tail, and
four findings of the review of the model's pull term (`doc/design_review.rst`), which are not fixed yet.
The datasheet is `doc/datasheet.md`, and its plots are drawn from the CI run of 2e25a6c, whose figures
are the same as those of the run named above.
