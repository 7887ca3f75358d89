# Test-mode sequencer

kazrace_seq (`rtl/kazrace_seq.sv`) sits on the host logic rail beside the macro and drives c0..c15 and
both injector codes. In normal mode the host challenge goes straight through to the macro with both codes
at 0, so no cycle of latency is added. In test mode the sequencer takes one challenge at a time and races
it once at every signed step from -31 to +31, one step a cycle, as the architecture describes in section
Test mode and sequencer. The first step whose response differs from the response at -31 is returned as the
bit's margin code.

A challenge costs 63 cycles (1.26 us at 50 MHz). The next challenge is taken during the last step of the
one before, so sweeps follow each other without a gap.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | the host's 50 MHz clock, also the macro's clk |
| reset_n | in | asynchronous reset, active low |
| test_mode | in | high for test mode, registered on clk rising |
| challenge[15:0] | in | host challenge |
| start | in | the host presents a challenge for a sweep |
| response | in | the macro's response pin |
| c[15:0] | out | challenge to the macro |
| inj_top[4:0], inj_bottom[4:0] | out | injector codes to the macro, registered on clk rising |
| ready | out | a challenge can be taken |
| done | out | one-cycle strobe, margin and noisy are new |
| margin[5:0] | out | signed margin code |
| noisy | out | the response changed more than once in the sweep |

## Margin code

| margin | meaning |
|---|---|
| -30 to +31 | first step whose response differs from the response at -31 |
| -32 | no flip seen, the response is the same at every step |

The code is two's complement. The value -31 is never given. A noisy sweep still gives its first flip in
margin. Both outputs hold until the next strobe.

## Operation

A step s > 0 puts s on inj_bottom with inj_top at 0, and a step s < 0 puts -s on inj_top. The codes and
the test-mode challenge come from registers loaded on clk rising, so they never change during a race.

Each race is launched on the clk fall and its response is at the pin by the next clk rise. The response pin
goes into a register on that rise before any logic, because it settles late in the cycle (see
Constraints). The code is worked out one cycle later, and done is high in the cycle after that. For a challenge
taken at rise n, done is therefore high from rise n + 64 to rise n + 65.

The host handshake is ready and start. A challenge is taken at a clk rise where both are high. ready is high
in test mode while no sweep runs and during the last step of a sweep. When test_mode falls, the sweep
stops at the next rise, the codes return to 0 and no strobe is given.

With reset_n low every register is 0. c then follows challenge, the codes are 0, and ready, done, margin and
noisy are 0. Note that 0 is also a margin code, so the host reads margin only at a strobe.

## Constraints

`flow/kazrace_seq.sdc` times the sequencer at a 20 ns period with 5% derates. The port budgets are our own
assumptions about the host and the macro:

- The host launches and captures on clk rising with up to 4 ns of clock to output and wiring.
- The macro takes c and the codes at the clk fall, 9 ns after the rise at 45% duty, and we allow it 2 ns
  ahead of the fall. They are therefore due 7 ns after the rise.
- The response settles 17.04 ns after the rise at the slow corner (race bench in the CI run of afd3689),
  and 18 ns is allowed. It never moves before the clk fall.

## Verification

| bench | what it runs | figures |
|---|---|---|
| sequencer_bench | `benches/sequencer_bench.sv`, the sequencer around the model with its built-in typical values, three model chips | failures, sweeps |
| sequencer_reset | `benches/sequencer_reset.sv`, the sequencer alone, every output bit checked for x and z | unknown_outputs |
| sequencer_flow | the kit's stock OpenROAD flow to a detailed route, then slack in our own OpenSTA session at the slow and fast Liberty corners | route_violations, setup_slack_ns, hold_slack_ns, wall_minutes |

The testbench puts flips by forced skews at -31, -30, 0, +1 and +31, above and below the range, and two or
three flips in one sweep. Each directed case is held to its known code. Random challenges on model chips 1
to 3 (jitter seeds 101 to 103, 24 challenges each) are held to the code that the responses at the macro pins
give. Every sweep must show its challenge and the 63 steps in order at the pins, with a valid response each
cycle, and end with exactly one strobe. Normal mode is checked for the same-cycle pass-through with codes at
0, before test mode is entered and after it is left, also in the middle of a sweep.

The planted fault `tests/faults/off_by_one_sweep.patch` starts the sweep at -30. The directed case with a
flip at -30 then gives -32 and the bench counts failures. On commit de70ba1 the patched copy gave 225
failures over the three chips (own run of `measure.sequencer_bench` on a patched clone).

Results of `signoff sim signoff/kazrace.toml sequencer_bench sequencer_reset sequencer_flow` on commit
de70ba1:

| row | limit | figure |
|---|---|---|
| sequencer_bench (failures) | 0 | 0, over 114 sweeps |
| sequencer_reset (unknown outputs) | 0 | 0, over 49 checks |
| sequencer_route (violations) | 0 | 0 |
| sequencer_setup | at least 0 ns | 2.05 ns, fast corner (the response input) |
| sequencer_hold | at least 0 ns | 0.135 ns, fast corner |

The flow took 0.90 minutes of wall time on 2 cores, and the placed design has 5327 um2 of cells at 35%
utilization.
