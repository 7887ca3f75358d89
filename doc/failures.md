# Design failures

Each entry is a failure met while designing, with its cause and the fix. Runs are named as in the README.

## Chain slower than its budget, first cut
- Seen: the first stage (switches 0.5 um nMOS and 0.75 um pMOS, restoring inverters 0.74/1.12 um) gave a
  path delay of 1.28 ns at tt against the 1.0 ns budget, and a skew sigma near 10 ps (own chain run,
  schematic, four mismatch samples).
- Cause: the switch resistance against the junction load of four switches and an inverter on each mux node.
- Fix: switches of 1 um in two fingers that share the mux-side diffusion, and restoring inverters of twice
  inv_1 with a shared drain. The 16-stage path at tt is now 0.995 ns (own chain run, schematic, nominal,
  loaded by both injectors at code 0).

## Device comment read as a node
- Seen: every run of the race bench stopped with "kazrace_control has no .subckt 0".
- Cause: a `*` comment at the end of a device line is not a comment in SPICE, so the words after it were
  taken as nodes and a model name.
- Fix: end-of-line comments use `$`.

## Sleep operating point fails at the slow corner
- Seen: the sleep and wake benches at slow fell back to a transient operating point.
- Cause: with the header off at -40 C the collapsed rail is held only by femtoamp leakage, so the
  operating point is ill-conditioned.
- Fix: both benches start with the gated rail at 0 V by `.ic`. At fast the rail ends at 4.9 mV against
  5.6 mV from a converged operating point, and the leakage agrees within 1%.

## Slow launch edge
- Seen: launch rose in 156 ps (10 to 90%) at slow, against about 90 ps on the stage edges.
- Cause: the launch inverter was sized like one restoring inverter but drives both inputs of stage 0.
- Fix: the launch inverter is twice a restoring inverter.

## Release just before a clock rise lost a cycle
- Seen: sleep released 0.3 ns before a clk rise at slow gave valid at 36.0 ns instead of 16.0 ns.
- Cause: the long-channel pull-up of the armed latch could not set within the low phase left.
- Fix: short-channel pull-up. A window of about 0.1 to 0.2 ns before the rise still waits a cycle,
  which the wake row covers (the worst phase found is 0.1 ns before a rise).

## Slow done to valid
- Seen: 0.71 ns from done to valid at the pin at slow.
- Cause: minimum and long-channel devices in the always-on valid path.
- Fix: a wider valid latch pull-down, valid gate and output inverter (0.55 ns). The output pMOS keeps its
  long channel for leakage.

## Host loads on the macro supply
- Seen: the energy bench counted the host's input gates as macro supply draw.
- Cause: the host loads on response, flag and valid were powered from the macro's vdd.
- Fix: the host loads have their own supply in every whole-macro bench.

## Main sampler read an undecided latch
- Seen: the first whole-macro race at tt raised the flag at skews of -37 and -44 ps, with main wrong and
  shadow right.
- Cause: the completion gates read the core inputs while the latch read them through two buffers, so the
  arbiter clock rose about 10 ps after the latch inputs, before the latch had resolved.
- Fix: the completion gates read the same nets as the latch (first through the same buffers, then, with
  the buffers gone, the path ends themselves).

## done before the response settled
- Seen: done rose 56 ps before the response settled (tt, +0.5 ps skew), so the register could take the
  old shadow value through the mux.
- Cause: the output mux glitches to the old shadow value until the shadow sampler decides, and done
  waited only four short inverters.
- Fix: four long-channel inverters in the done wait, and a faster mux.

## Latch time constant near its budget at slow
- Seen: tau of about 96 ps at slow, against 100 ps.
- Cause: at the balance point both feedback devices sit near threshold at -40 C.
- Fix: feedback pMOS widened to 10 um in four fingers. tau is 94.5 ps at slow (arbiter bench, schematic),
  which is close to what these devices give near threshold.

## Smaller injector unit not monotonic
- Seen: a 0.3 um capacitor behind a wider switch gave a smallest step of 0.78 ps at tt and two reversals
  at fast.
- Cause: the switch junction, which stays on the node when the unit is off, grew against a smaller unit.
- Fix: back to the 0.5 um capacitor behind a 0.3 um switch.

## Offset bisection lost its bracket
- Seen: at slow, a mismatch sample found no flip within 8 ps of launch skew.
- Cause: the mismatch of the two chain-end stages is inside the bench.
- Fix: the bisection spans 20 ps.

## Main and shadow flip at the same skew
- Seen: on every mismatch sample at every corner, the flip skews of main and shadow coincide to within
  1e-5 ps at tt and fast and 1e-3 ps at slow, so arbiter_offset.disagree_errors is 2 or 3.
- Attempt 1: a mirrored inverter pair between q, qb and the main sampler, to keep the sampler's
  kick-back off the latch. The flips still coincided at tt (two samples).
- Attempt 2, a diagnostic only: the main sampler read q and qb through ideal unity buffers, so that it
  had no kick-back at all. The flips still coincided at tt, so kick-back is not the cause.
- Cause: the arbiter clock comes two gates after the later input, when the latch has grown its
  imbalance by several time constants. For main to read an undecided latch, the skew must lie within
  about the sampler offset divided by that gain, which is below what the solver resolves.
- At the slow corner the main sampler follows the latch instead of sampling it: its input pair barely
  conducts at the 0.53 V balance point at -40 C, so main switches 820 ps after its clock, after the
  shadow clock. An earlier clock therefore cannot open a window.
- Attempt 3, two variants of a main decision on the difference present at its clock edge, mirrored on
  the shadow, tried on the core with two chain-end stages (own scratch decks, schematic, tt nominal
  and one tt mismatch sample):
  - Bottom-plate sampling. q and qb were sampled onto 0.5 by 0.5 um nMOS gate capacitors whose plates
    were precharged to vdd and released by the clock, the top plates were grounded two inverters
    later and the comparator fired two more on. The gate capacitors are nonlinear (at a 3 ps skew the
    qb side was below threshold at the sample), and firing the comparator dragged the floating plates
    from about 1.25 V to 0.55 V, so a 10 mV held difference was still undecided 400 ps later at tt.
    The main and shadow flips did move apart (-5.4 ps and +6.9 ps of launch skew on the mismatch
    sample), but only because main had become a comparator with a large random offset. The operating
    point at ss, 1.08 V, -40 C did not converge.
  - Track and hold onto the comparator's own gates, with always-off switches from the opposite latch
    node to cancel the feedthrough of the latch's growth. The held 60 mV difference at 0.3 ps
    survived, but the tail's edge pulled the held common mode from 0.6 V to 0.4 V through the input
    pair's gate-source capacitance, and the comparator was again slower than the latch.
- Cause: a held node must be large against the comparator's input capacitance. The kit's linear
  capacitor is at least 2 by 2 um (about 6 fF) and a MOS capacitor of that size would load each latch
  node as much, which raises the latch time constant by about 40% against its 100 ps budget at slow.
- Open. The samplers are unchanged, disagree_errors stays listed with its best figure, and the flag's
  1 is exercised by a charge strike between the two samples instead.

## Random offset from the arbiter's input buffers
- Seen: the whole-macro race at tt gave two wrong responses on each mismatch sample, for skews of 2.9 to
  4.5 ps at the core inputs. Doubling the first buffer's width and length left sample 2 wrong at -2.9 and
  -4.4 ps.
- Cause: two inverters in front of the NAND latch took about 100 ps on each side, because the path end
  rises at only about 13 mV/ps. Their mismatch moved the decision by up to 3 ps (skew of 3.3 ps at the
  core inputs left 0.2 ps at the latch).
- Fix: the path ends drive the latch and the completion gates directly. The same mismatch sample then
  gave a full decision (q - qb of 1.18 V at the arbiter clock) for a skew of -3.3 ps, and the offsets of
  two mismatch samples at tt are 0.43 and 0.81 ps (arbiter_offset bench, schematic).

## Race operating point fails at the slow corner
- Seen: in the first whole CI run both mismatch samples of the race at slow stopped with "Transient op
  failed, timestep too small", so function_corners had no value at slow.
- Cause: the race starts in sleep, and the collapsed gated rail, held only by leakage at -40 C, leaves the
  operating point ill-conditioned, as in the sleep bench.
- Fix: the race and energy benches start with the gated rail at 0 V by `.ic`, as at power-on.

## Arbiter measurement failed at large skews
- Seen: in the first whole CI run the arbiter bench gave no figures at 10 ps and more at fast and at
  50 ps at tt, so arbiter_settle and arbiter_flag had no value there.
- Cause: the time constant was fitted from the later input's arrival, but at a large skew q and qb have
  already split beyond the fit window by then, and the failed fit stopped the whole script.
- Fix: the time constant is printed only when q and qb are still within the fit window as the later input
  arrives. The own row arbiter_tau is held at 0.5 ps of skew, where this is true.

## Pending row under a stretch row
- Seen: the second whole CI run failed only on "nothing fails under the pending row" for stable_bit_flips.
- Cause: a stretch row gates nothing, so a pending row under it is refused.
- Fix: the row was removed; the model that it waits for stays listed under its own key.

## Injector steps in the racing macro
- Seen: a core at the end of a whole racing chain, on its own header-fed rail, against a core fed by
  two chain-end stages (injector_droop bench, schematic, before the injector was mended): the steps
  around code 0 and at the carries into bit 4 moved by up to 0.13 ps at tt and 0.29 ps at slow, and
  the skew at code -31 or +31 moved by up to 1.5 ps at tt and 3.3 ps at slow. The racing rail drooped
  18 mV at the core's decision, against 8 to 12 mV for the quiet core.
- Cause: the chain's own current lowers the rail under the chain-end inverters, which drive the
  injector units, and their edge at the end of a whole chain is not that of two stages from a source.
- A racing chain beside the core in the 63-code injector bench took 15 minutes at slow and, at a race
  every 1.3 ns, held the rail 23 mV low at tt (fifteen times the macro's duty) and gave a negative first
  step at slow. The steps are therefore recorded at the worst crossings by the droop bench outside CI.

## Core benches stopped at ss, 1.32 V, -40 C
- Seen: the arbiter and injector benches stopped with "Transient op failed, timestep too small" at
  ss, 1.32 V, -40 C. Initial states on the samplers' hold latches alone still gave NaN at every node.
- Cause: the capacitor nodes of open injector units float behind their switches, held only by
  leakage. With the units removed the operating point converged.
- Fix: the always-on latches of kazrace_power start in their state after a release from sleep, and
  the six core benches carry `.option rshunt=1e12` (at most 1.3 pA a node). Figures moved by less
  than 0.5%, and the runs at slow became about 2.8 times faster.

## A strike of 100 fC left the latch standing
- Seen: at the fast corner qb fell to 0.14 V under a 100 fC strike and recovered.
- Cause: the feedback pMOS of the NAND latch is strongest there.
- Fix: the strike carries 200 fC (150 fC also flipped it).

## Strike timed from main's output
- Seen: strike_errors 1 at slow. For the +20 ps race main reached its full level 43 ps after the
  shadow clock, so a strike timed after main settled came too late.
- Cause: main comes out through the hold latch and an output inverter, about 300 ps after the
  arbiter clock at tt and 530 ps at slow, while the main sampler itself has decided long before.
- Fix: the strike is timed 3 ps after the main sampler's sense nodes have split, and the
  measurement requires main to end at the sampler's decision.

## Response pin behind valid
- Seen: in the wake bench the response pin was at mid-rail when valid rose, 67 ps behind at tt and
  88 ps at slow. Widening the response and flag isolation gates alone left it 20 ps behind at slow.
- Cause: the response and valid flip-flops are clocked by the same done, and the valid path was
  widened earlier for the wake time.
- Fix: wider response and flag isolation gates, and a valid flip-flop clocked by done through four
  long-channel inverters. Sleep leakage at fast went from 11.2 to 13.1 nA.

## Layout wiring on the latch nodes
- Seen: the first cut of the arbiter and shadow layouts put 26 fF of wiring on q and qb and 20 fF
  on each path end, against the 1 and 2 fF that the schematic estimated. The arbiter bench with
  those loads gave a latch time constant of 140 ps at slow, against the 100 ps budget.
- Cause: one nMOS row and one pMOS row with a routing channel between them, so q and qb ran across
  the whole cell.
- Fix: the NAND latch, the main sampler's input pair and the completion gates drawn as one cluster
  at the centre line, q and qb on short Metal1 (2.6 fF each), path ends 3.1 fF.

## Drawn core slower than its schematic
- Seen: on the first assembled core the path ends rose in about 400 ps at slow, the arbiter clock in
  300 ps, and the shadow clock had not risen 1.2 ns after the arbiter clock. The arbiter bench gave no
  figure at slow, and done did not rise within 4 ns.
- Cause: wiring that the schematic did not estimate. The injector array put 54 fF on each path end, the
  row layouts of the arbiter and shadow put 50 fF on the arbiter clock, 30 fF on the last delay node and
  28 fF on the sense nodes. Every internal stage was sized on its device loads alone.
- Fix: the injector rows of each side folded about the centre line with short node buses (18 fF on each
  path end, matched within 0.005%), the arbiter and shadow redrawn as compact rows with short tracks
  (arbiter clock 12 fF, delay nodes 1.8 to 2.6 fF), and the shadow delay line shortened by two
  long-channel stages, since with four of them the drawn core's shadow delay was 845 ps at slow and the
  settle time 1.89 ns. The shadow delay is now 727 ps at slow against five time constants of 461 ps.

## Latch time constant against a drawn core's offset
- Seen: the tau bench on the drawn core at slow decided against its 0.02 ps race.
- Cause: the drawn core has an offset of its own (0.04 to 0.07 ps at slow), larger than the smallest
  skew of the slope.
- Fix: the bench bisects the decision's flip first and races at 0.5, 0.1 and 0.02 ps beyond it. The
  resolution time is taken from the later input, since at tt a 0.5 ps race resolved before the arbiter
  clock rose.

## A wrong response on a held-out mismatch sample
- Seen: `make race-samples` (ten mismatch samples at tt, drawn core) gave one wrong response in 60
  code-0 races: sample 9 answered 1 for a skew of -1.50 ps at the core inputs. Samples 1 and 2, which CI
  runs, were right.
- Cause, by estimate: the core's random offset. The latch input pair sees the path end rising at a few
  mV/ps on the drawn core, so a few mV of threshold mismatch in it moves the decision by about a
  picosecond. The schematic's two samples at tt had offsets of 0.35 and 0.89 ps before the layout added
  18 fF to each path end.
- Open: a faster path-end edge (a stronger last stage) or a larger latch input pair would cut it. It is
  listed in the pending list with this figure.

## Droop bench raced on changing codes
- Seen: the droop bench stopped at slow with no arrival of the last race, and once mended, the quiet
  core's step at the carry into bit 4 was 0.77 ps at ss, 1.08 V, 85 C while the racing core's was 3.08 ps.
- Cause: the run ended before the last race reached the path ends at slow, and each code was set 0.3 ns
  before its launch, so the quiet core, two stages from the source, raced while the code drivers and
  the units' switches were still moving. The racing core, a whole chain later, did not.
- Fix: a race every 4 ns with each code set 1.4 ns ahead, after the racing core's previous race has
  arrived, and a run that ends after the tenth race at slow and before an eleventh launch.

## Offset bench read the shadow before it decided
- Seen: in the CI run of commit 10d5e74 the arbiter_offset bench failed at slow with "main flip bracketed
  only to 2 ps". The shadow read 0 at a skew of +20 ps.
- Cause: each race ran to 2.2 ns. On the drawn core at slow the shadow sampler decides at about 2.3 ns,
  so the search saw no shadow flip and stopped on the main bracket of the first two races.
- Fix: each race runs to 2.8 ns. The nominal offset row moved to the drawn core's own configuration
  (core_offset bench), as planned once the core was drawn, and the arbiter_offset bench now serves the
  disagreement row on mismatch samples.

## Model skew off on a fitted chip
- Seen: model_skew gave error ratios of 3.67 and 3.17 on the two tt samples (our first run of the bench),
  with the model up to 7.3 ps off the transistor skew although each stage's delays were that chip's own.
- Cause: a stage's two outputs pull toward each other by a share of the skew between its inputs, through
  the challenge complement and the open switches that both muxes share. At tt the share is about 0.08 for
  a falling crossed or a rising straight output, where the passing device's gate is the weakly held
  challenge complement, and near 0 otherwise. A stage's delay therefore depends on the skew that reaches
  it, which differs from challenge to challenge.
- Fix: a pull term in the model, read on nominal models in the one-stage run with the inputs 8 ps apart,
  and fitted for the chip from the fitting races with the path-end stage left out of the pool, since it
  drives the core. The ratios are now 0.68 and 0.80 (our run of commit 28a03a9). With the one-stage pulls
  alone the chip gave 1.78 and 1.40, and with the path-end stage pooled 0.83 and 0.94.

## Planted faults that stopped the stage bench
- Seen: the skewed-stage patch (bottom inverter 1.5 times the top one) dropped uniqueness to 10 to 17% at tt
  and fast, but at slow the one-stage run stopped, so the row was not measured and signoff took the fault
  as a crash. Widths of 1.17 to 3 times stopped it at one corner or more.
- Cause: the pull was read from two blocks whose inputs were skewed by the stage itself, and the slip
  cancelled one block's skew (-0.05 ps, below the 2 ps the reading needs).
- Fix: the stage is timed with its inputs together and twice with one input 8 ps late, and the pull is
  fitted over all three. The fault is now caught at every corner (18.0 to 21.6%, CI run of 2e25a6c).

## Crossed gate fault not caught
- Seen: with the top mux's crossed nMOS on challenge_b, the whole path loses its edge for all-crossed and
  alternating challenges at tt and slow (chain bench on a patched copy), and model_delay stops without a
  figure (CI run of 2e25a6c). At fast the path passes, and its all-crossed top path takes 1.97 ns against
  0.81 ns clean.
- Cause: falling edges then pass the crossed mux through its pMOS alone, and the level degrades over runs
  of crossed stages. A bench with no path delay to compare cannot give a figure, and a crash is no catch.
- Fix: none yet. The fault stays a listed miss, and the thin-oxide header fault (caught by the sleep
  leakage row) stands as the second caught circuit fault.
