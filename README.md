# kazrace

kazrace is a delay-race arbiter PUF macro for IHP SG13G2. Once per 20 ns clock cycle a rising edge races
down two paths of 16 transmission-gate switch stages, each steered straight or crossed by one challenge bit,
and a cross-coupled NAND arbiter decides which edge arrived first. The response is 1 when the top edge wins.
A Razor-style shadow sampler reads the arbiter again 300 ps after the main sampler. When the two disagree,
the error flag is raised and the shadow decision is sent out in place of the main one. For production test,
a 5-bit binary-weighted skew injector of MOS gate capacitors on each path end shifts the skew in 63 signed
steps. Every device in the race path is a 1.2 V sg13_lv device, and a thick-oxide sg13_hv pMOS header
switches the gated rail off in sleep.

```
            c0..c15                          inj_top0..4     inj_bottom0..4
               |                                  |                |
clk ---+--> control --launch--> chain ==path_top==>+---- core -----------------------+
       |      ^  |    16 stages      ==path_bottom=>| injector_top   injector_bottom  |
       |      |  |                                  | arbiter  -->  shadow, flag, mux |
       |      |  +<------ response_core, flag_core, done --------------------------+
       |      |  |
sleep -+--> power (always on): hv pMOS header, ready latch, valid latch, isolation
              |    --> response, flag, valid (pins)              vdd --> vgated
```

## Results

All figures are from the schematic (no layout is drawn yet), in the `signoff run` of `.ci/run` on a fresh
clone of main on 2026-12-22. Mismatch rows ran on two fixed-seed samples, and the worst corner or sample is
given. Rows that the specification holds on the extracted core are met here on the schematic only.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_typical (wrong responses) | 0 | 0 | tt, both samples | met |
| function_corners (wrong responses) | 0 | 0 | tt, slow, fast, both samples | met |
| response_time | at most 20 ns | 15.94 ns | slow, sample 1 | met |
| arbiter_settle | at most 2 ns | 1.064 ns | slow, skew -20 ps | met |
| arbiter_flag (flag errors) | 0 | 0 | 14 skews, three corners | met |
| sleep_leakage | at most 50 nA | 11.2 nA | fast | met |
| wake_time | at most 50 ns | 35.86 ns | slow | met |
| energy | at most 5 pJ | 1.62 pJ | tt, sample 2 | met |
| injector_step_min | at least 1 ps | 2.03 ps | tt | met |
| injector_step_max | at most 4 ps | 3.29 ps | tt | met |
| injector_monotonic (reversals) | 0 | 0 | three corners | met |
| skew_spread (own) | at least 5 ps | 7.87 ps | slow, sample 2 | met |
| arbiter_tau (own) | at most 100 ps | 92.4 ps | slow, skew 0.5 ps | met |
| arbiter_offset (own) | within 0.5 ps | 0.0016 ps | slow | met |
| disagree_errors (own) | 0 | 3 | every corner and sample | missed, pending |
| early_valid (own) | 0 | 0 | three corners | met |
| race_droop (own) | at most 60 mV | 24.0 mV | fast, sample 2 | met |
| uniqueness, model_path_delay, model_skew, stable_bit_flips | | not measured | | the model is not built yet |
| sequencer_bench, sequencer_reset, sequencer_route, sequencer_setup, sequencer_hold | | not measured | | the sequencer is not built yet |

The verdict is SIGNOFF OPEN. The whole run took 24 minutes of wall time on 8 cores (the run at commit 45d09ba; the next commit only dropped a pending row under the stretch row, and its own CI run repeated the spec check).

## Set-up and use

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `PDK_ROOT`, GNU make,
Python 3 and the sign-off command `signoff`, which holds every figure to the specification. Only a run
whose last line is SIGNOFF PASS is signed off. Until the whole specification is built the verdict is
SIGNOFF OPEN, and the open items are listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make macro` | the main job: the whole macro at the typical corner, eight responses on two mismatch samples |
| `.ci/run` | installs what is missing, prints `signoff/pending`, then runs `make test`: the unit tests of the measurement scripts and `signoff run` on each configuration in `signoff/` |

Other targets: `make bench BENCH=arbiter CORNER=slow SAMPLES=0` runs one bench at one corner, and
`make unit` runs the unit tests alone.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, named as the cell.

| cell | rail | contents |
|---|---|---|
| kazrace_stage | gated | two transmission-gate 2:1 muxes, a restoring inverter on each output, the challenge complement |
| kazrace_chain | gated | 16 stages in series, launch into both inputs of stage 0 |
| kazrace_injector | gated | 31 units of a transmission-gate switch and an nMOS gate capacitor; bit k switches 2^k units |
| kazrace_arbiter | gated | input buffers, NAND latch, completion gates for the arbiter clock, main sampler reading q against qb |
| kazrace_shadow | gated | delay line, shadow sampler reading q against qb, XOR flag, output mux, done |
| kazrace_core | gated | both injectors, arbiter and shadow |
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

## Verification

The benches in `benches/` are plain ngspice decks. The scripts in `measure/` read what a bench writes and
print its figures, and their unit tests are in `tests/cases/`. `signoff/kazrace.toml` holds the benches and
the project's own rows and includes the locked rows of the specification. The design review and its cases
are in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.

| bench | circuit | figures |
|---|---|---|
| race | whole macro, two mismatch samples, six code-0 challenges and two at steps of +16 and -16 | wrong_responses, response_time_ns, skew_spread_ps, droop_mv |
| arbiter | core on the header-fed gated rail beside a racing chain, fed by two chain-end stages launched skew_ps apart | settle_ns, flag_errors, tau_ps, main, shadow, skew_measured_ps |
| arbiter_offset | as arbiter; the decision flip bisected, and a skew between the main and shadow flips on a mismatch sample | offset_ps, disagree_errors |
| injector | as arbiter; signed codes -31 to +31 | step_min_ps, step_max_ps, reversals |
| sleep | whole macro in sleep, clock stopped | leakage_na, input_leakage_na |
| wake | whole macro from the sleep operating point, rail collapsed, released at the worst clock phase | wake_ns, rail_at_release_v, rail_95_ns, early_valid |
| energy | whole macro, codes 0, two mismatch samples, whole cycles | energy_pj, supply_pj, input_pj |

## Budgets against the plan

The schematic misses some of the plan's internal budgets while it meets the specification's limits. Each
figure below is from a single bench run on the schematic, at the corner named.

| quantity | budget | figure | run |
|---|---|---|---|
| path delay, 16 stages, tt | at most 1.0 ns | 0.995 ns | chain alone (a scratch deck, not in the repository), nominal, both injectors at code 0 |
| path delay, slow | at most 2.0 ns | 2.13 ns | wake bench, slow, before the latch lost its input buffers |
| skew sigma at the arbiter, tt | 5 to 10 ps | 7.4 ps | chain alone (the same scratch deck), 8 mismatch seeds, 3 challenges |
| shadow delay, tt | 300 ps | 369 ps | arbiter bench in the CI run; drawn longer so that it stays above five time constants at slow (504 ps against 5 x 92 ps) |
| NAND latch time constant, slow | at most 100 ps | 92.4 ps | arbiter bench in the CI run, slow, skew of 0.5 ps |
| injector step, tt | 2.2 ps | 2.03 to 3.29 ps | injector bench in the CI run, tt |
| wake, slow | at most 35 ns | 35.86 ns | wake bench in the CI run, slow |

## Not built yet

The SystemVerilog model, the sequencer with its bench and flow, the core layout with its own configuration,
and the planted faults are not built yet. They, and every row still unmet, are listed in `signoff/pending`.
