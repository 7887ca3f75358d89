Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan.
They worked cases by hand and reported only faults they could show. A second reading of the plan and the
specification later added three cases (the last three rows of the serious table). Each row names the run or
test that covers the fix, or the part that will once it is built. Runs named here are described in the README.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The shadow latch loads q alone, so the arbiter gets a 5 to 9 ps built-in offset and one sign of small
       skew is always decided wrongly (tt, skew of one injector step).
     - serious
     - Main and shadow are clocked regenerative samplers that both read q against qb, so q and qb carry the
       same load and kick-back. The systematic offset is an own row of 0.5 ps.
     - arbiter_offset.offset_ps at three corners (schematic); the extracted core once drawn.
   * - With zero nominal skew every plain corner run is one race repeated, so a fault in the challenge path
       leaves the main-function rows at zero errors.
     - serious
     - The race rows run on mismatch samples, wrong responses are judged against the skew measured at the
       core inputs, and the code-0 challenges must spread by at least 5 ps.
     - race.wrong_responses and race.skew_spread_ps, two samples at three corners. The planted fault
       (crossed gate on the wrong phase) is not built yet.
   * - No skew of the specification's sweep is sure to make main and shadow disagree, so a flag tied low
       passes the flag row.
     - serious
     - A bench of our own finds a skew inside the metastable window and requires flag 1 and response equal
       to shadow there.
     - arbiter_offset.disagree_errors.
   * - A deterministic monotonic model cannot produce the bits the sequencer must classify (double flips,
       saturation, a flip at -30).
     - serious
     - The model takes a forced skew per challenge and a seeded jitter, and directed cases put flips at the
       ends of the range, outside it, and more than once.
     - Not built yet: the model and the sequencer bench (listed as pending).
   * - Always-on gates of library size leak about 60 nA at the fast corner, more than the whole limit.
     - serious
     - A hv pMOS header of about 100 um, minimum or stacked always-on gates, a small ready latch, and sleep
       states chosen for the least leaking off devices.
     - sleep.leakage_na at fast.
   * - The NAND latch resolves slowly at ss, 1.08 V, -40 C (estimated 120 to 330 ps), so the shadow can sample
       an undecided latch and the settle budget cannot hold.
     - serious
     - The latch time constant is budgeted at 100 ps at slow and printed; the shadow delay must exceed five
       time constants at every corner; the settle budget is 1.2 ns at slow.
     - arbiter.tau_ps (own row at slow) and arbiter.settle_ns.
   * - A planted injector fault cannot be caught once the core is simulated from its extracted layout.
     - serious
     - Circuit faults go into the chain, which stays schematic; the layout fault is an asymmetric core input
       route caught by the offset row.
     - Not built yet: the planted faults and the core layout (listed as pending).
   * - The core benches run on the full supply while the real core races on a drooped gated rail. At the slow
       corner the latch balance point drops about 30 mV and the time constant can grow far past budget.
     - serious
     - The arbiter, arbiter_offset and injector benches supply the core through the real header, with a
       whole chain racing on the same rail.
     - arbiter and arbiter_offset benches at three corners, with the header and a racing chain; the injector
       bench has the header but no racing chain yet (listed as pending); race.droop_mv, an own row of 60 mV,
       measures the droop in the whole macro.
   * - The nominal symmetric core cannot produce the disagreement that the flag test needs: main and shadow
       read the same sign at every skew, so the window has no width or is set by solver error.
     - serious
     - The disagreement case runs on fixed mismatch samples. The flip skews of main and shadow are bisected
       separately, the case is tested midway between them, and the run fails if they do not disagree.
     - arbiter_offset.disagree_errors, two samples at three corners. Still open: main and shadow flip at the
       same skew to within the solver's resolution, so the row fails and is listed as pending.
   * - The always-on side has no done input, so valid can rise with a random response about 10 ns before the
       first launch when the valid flip-flop powers up set.
     - serious
     - kazrace_power takes done. An always-on valid latch is cleared from sleep until clk first falls with
       ready high, and only then may done set it.
     - wake.early_valid (own row, three corners, released just after and just before a clk rise while working) and wake.wake_ns at slow.

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Case
     - Fix
     - Covered by
   * - A transparent shadow latch shows q = 1 between races.
     - Both samplers are edge-triggered and hold until the next arbiter clock; settle is the last entry into a
       full level.
     - arbiter.settle_ns
   * - The model's resolution time is infinite at zero skew.
     - The skew term is floored, and a tie is defined.
     - tests/cases/test_model.py (a race forced exactly onto the offset).
   * - A ready flip-flop that powers up set gives a valid with no race behind it.
     - Sleep is held high at power-on, and the always-on side holds valid low until the first done after ready.
     - wake.early_valid
   * - A wake bench that enters sleep mid-run wakes from a full rail.
     - The wake bench starts from the sleep operating point with the rail collapsed and prints the rail at release.
     - wake.rail_at_release_v
   * - An nMOS injector switch passes the rising edge only to vdd less a threshold.
     - The unit uses a transmission-gate switch.
     - injector bench at three corners
   * - Minimum-size stages give about 75 ps stages and 23 ps skew sigma.
     - Restoring inverters near inv_1; the chain-end inverter is at least inv_1.
     - race.skew_spread_ps, chain runs recorded in the datasheet
   * - The response time at 55% duty exceeded its budget on paper.
     - The budget is 15 ns, and the race bench runs at 55% duty.
     - race.response_time_ns
   * - Wake has no defined measuring point.
     - Wake is measured from sleep release to valid rising at the pin.
     - wake.wake_ns
   * - A registered challenge pass-through adds a cycle in normal mode.
     - The sequencer passes the challenge through combinationally.
     - Not built yet: the sequencer.
   * - Input gate current in sleep flows from the host drivers, not vdd.
     - Given separately in the datasheet.
     - sleep.input_leakage_na
   * - The race bench is the floor of CI time.
     - Eight responses, 10 ps maximum time step.
     - CI time, recorded in the README

Review of the first cut
-----------------------

The landed netlists, benches and measurement scripts of the first cut were read against the specification,
and its CI run was repeated on a clean clone. Each finding below names its failing case. Runs named here are
the CI run recorded in the README and the runs outside CI recorded in doc/corners.md.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The flag never carries a 1 and the flag pin is never judged, so a flag pin stuck at either level passes
       every bench.
     - serious
     - The race bench judges the flag pin (main xor shadow as registered) and the response pin (shadow when
       flagged) at every host sample. A new strike bench drains 200 fC from the high latch node between the
       main sampler's decision and the shadow clock, and requires flag 1 and response equal to shadow at the
       pins at the host's sample.
     - race.wrong_responses at three corners on two samples; strike.strike_errors (own row) at three corners;
       unit tests for a flag pin stuck low and high and a response that follows main when flagged.
   * - At the slow corner the main sampler follows the latch, so no skew makes main and shadow disagree.
     - serious
     - A third attempt at a main decision on the difference at the clock edge (bottom-plate sampling onto MOS
       capacitors, then track and hold onto the comparator's gates) did not open a window. Both variants are
       recorded in doc/failures.md. The samplers are unchanged.
     - arbiter_offset.disagree_errors stays listed with its best figure; the flag's 1 is carried by the strike
       row.
   * - The injector's largest step is 4.02 ps at ss, 1.08 V, 85 C.
     - serious
     - A 0.25 um capacitor, local code drivers scaled with the unit count, and codes set 1.2 ns ahead of the
       race in the bench, sized on the extracted core.
     - injector rows at three corners, own rows injector_step_max_hot (ss, 1.08 V, 85 C) and
       injector_step_min_cold (ff, 1.32 V, -40 C), all on the extracted core.
   * - The arbiter and injector benches stop at ss, 1.32 V, -40 C.
     - serious
     - The always-on latches start in their state after a release from sleep, and every core bench carries a
       1e12 ohm shunt for the floating capacitor nodes of open injector units.
     - arbiter and injector benches at ss, 1.32 V, -40 C (doc/corners.md).
   * - The energy figure is printed whether or not the macro raced.
     - serious
     - measure/energy.py fails unless every integrated cycle has exactly one done rise and valid is high at
       its closing clk rise.
     - energy row at tt on two samples; unit tests for a missing done, two dones in a cycle and valid low.
   * - The wake bench races an exact tie and never reads the response.
     - serious
     - The first race after release has a code of +8 steps on the bottom path, and the response pin must be
       at full level with the expected sign as valid rises. Releases 0.1 ns before and just after a clk rise
       are both run. This found the response pin 67 to 88 ps behind valid, and again at mid-rail as valid rose
       at the hot crossings. For a wake from a collapsed rail it was mended by wider response and flag
       isolation gates, a weaker valid pull-up at the pin, and a valid flip-flop clocked six long-channel
       inverters after done.
     - own rows wake_phases, wake_response and early_valid at both release phases, and wake_response_hot at
       ss, 1.08 V, 85 C.

.. list-table:: Minor findings
   :header-rows: 1
   :widths: 28 42 30

   * - Case
     - Fix
     - Covered by
   * - The latch time constant was fitted over one decade of growth, not measured as the metastability
       slope.
     - The tau bench bisects the decision's flip and races at 0.5, 0.1 and 0.02 ps beyond it. tau is the
       resolution time per unit of ln(1/skew), and the shadow delay must exceed five of it at every corner.
     - own rows arbiter_tau (slow) and shadow_margin (three corners).
   * - The arbiter measurement printed a settle time when the response never left its preset level.
     - measure/arbiter.py fails there.
     - unit test; arbiter rows.
   * - done_margin_ns was printed and held by nothing.
     - Own row done_margin, at least 0 over the fourteen skews of the sweep.
     - done_margin at three corners.
   * - The README's path delay and skew sigma came from a deck outside the repository.
     - benches/chain.sp prints path delay, stage delay and the skew at the path ends, nominal and on mismatch
       samples. It runs outside CI from the sweep configuration.
     - chain bench, README budget table.
   * - After a short sleep, or with the valid flip-flop set at power-up, valid rises before response and
       flag settle.
     - The datasheet states that valid is not a strobe; the host samples at the clk rise.
     - Not run in CI.

Review of the model's pull term
-------------------------------

The model adds a pull term to the plan's stage equations (see the README, section Model). It was reviewed by
a reviewer who saw only the specification, the plan's model section, the model and its document. The cases
were worked by hand from the equations and the figures in the model document, with no simulation. None of
the fixes is made yet, and each finding stands in `signoff/pending`.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - No figure checks the nominal pulls. On the nominal chip the input skews are 0, model_skew uses the
       sample's fitted pulls, and uniqueness and stability have no transistor reference. With every pull at
       0.5 a chip's bit depends on c15 alone, yet hd_pct stays near 50 and no row moves. The nominal rising
       straight pull (0.073) is already 26 to 43% above the fitted ones (0.051 to 0.058).
     - major
     - Open. A figure that runs the samples' fitted delays with the nominal pulls against the transistor
       skews, at every corner where pulls are used.
     - pending row model_pull_nominal.
   * - The pull is never range-checked. At 0.6 each straight stage multiplies the skew by -0.2, so the edges
       swap order, which no pull can do.
     - minor
     - Open. The model stops unless -0.1 < p < 0.5.
     - pending row model_pull_range.
   * - The path-end stage borrows the inner rising stage's pull. It is a different stage (132 against 79 ps
       at tt) and sees the largest skew. At slow, straight, it scales the whole skew by 0.686, so a pull half
       as large would put the arbiter skew about 16% off.
     - minor
     - Open. Read the path-end stage's pull in its own one-stage run and state it in the model document.
     - pending row model_pull_path_end.
   * - The model document does not say that the share is taken against the skew of the edges a stage selects.
       Against the skew at the input pins the falling crossed pull would read -0.090, and a stage-0 delay
       difference would reach the arbiter 4.3 times larger under 0xffff at tt.
     - minor
     - Open. State the convention in the model document. The bench's fitted and nominal values agree in sign,
       so the present figures use the selected edges.
     - pending row model_pull_sign.
