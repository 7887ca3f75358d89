# Model

`model/kazrace_model.sv` is a timed real-number model of the macro in SystemVerilog (module
kazrace_model, `timescale 1ps/1fs, run under `iverilog -g2012`). It races the two edges through the 16
stages as times, decides the arbiter from the skew at the path ends, and drives response, flag and valid
with the macro's timing. Its parameters come from transistor runs of the stage at the same corner, and the
benches below hold it to the transistors.

## Race

Both edges leave stage 0 at the launch crossing, t_top(0) = t_bottom(0) = 0. Stage i takes its inputs
straight or crossed as c[i] says, and each output is pulled toward the other output's edge by a share p of
the stage's input skew:

```
feed_top(i)    = t_top(i) if c[i] = 0, else t_bottom(i)
feed_bottom(i) = t_bottom(i) if c[i] = 0, else t_top(i)
t_top(i+1)     = feed_top(i)    + d(i, c[i], top)    + p(e(i), c[i]) * (feed_bottom(i) - feed_top(i))
t_bottom(i+1)  = feed_bottom(i) + d(i, c[i], bottom) + p(e(i), c[i]) * (feed_top(i) - feed_bottom(i))

skew       = t_bottom(16) - t_top(16) + s * step + jitter        s = inj_bottom - inj_top
response   = 1 when skew > offset
resolution = tau * ln(skew_full / max(|skew - offset|, 1e-6 ps)), and 0 from skew_full up
```

e(i) is the output edge of position i. Every stage inverts and the launch rises, so even positions drive
a falling output (nMOS) and odd positions a rising one (pMOS). The pull comes from the challenge
complement and the open switches that the two muxes of a stage share. Without it, a model fitted to one
chip missed that chip's skew by up to 7 ps (see the failures).

The main decision is a seeded coin when the resolution time exceeds the main window, and the shadow's
is a coin when it exceeds the shadow delay. flag is main xor shadow, and response is the shadow
decision. The jitter is a seeded Gaussian per race.

## Chips

Each stage delay is drawn per position, setting and side:

```
d(i, setting, side) = nominal(kind(i), setting, side) + r(i) * sigma(e(i), setting, side) * z(chip, i, setting, side)
```

kind(i) is the launch stage (0), an inner falling or rising stage, or the path-end stage (15), which drives
the core. The sigmas are measured on inner stages, so r(i) scales them for stages 0 and 15 by their nominal
delay over that of an inner stage with the same edge. z is a hash of the chip seed and the draw's index,
so one chip keeps its draw at every corner and neighbouring seeds give unrelated chips. Chip 0 is the
nominal chip. A parameter file that gives all 64 stage delays (`delay` lines) replaces the draw.

## Use

| plusarg | meaning |
|---|---|
| +params=FILE | parameter file; without it the typed-in tt values of the model are used |
| +chip=N | draws the stage delays of chip N from the sigmas; 0 (default) gives the nominal chip |
| +jitter_seed=N | seeds the jitter and the coins (default 1) |
| +trace=FILE | one line a race: `race index challenge step t_top16 t_bottom16 skew response flag`, in ps from the launch |

A testbench can place a flip for directed tests through hierarchical calls:

| call | effect |
|---|---|
| force_skew(challenge, skew_ps) | this challenge's skew before the injector term is skew_ps, with no mismatch or jitter |
| force_skew_at(challenge, step, skew_ps) | at this one signed step of this challenge the total skew is skew_ps |
| clear_forced() | drops every forced skew |
| step_ps(), offset_ps() | the injector step and the arbiter offset in ps |

A forced skew of offset_ps() - (k - 0.5) * step_ps() gives response 1 from step k up. The host changes c
and the codes after clk rises, and the race is launched on clk falling with the values it finds then.
response and flag change once per race, after the later path end, the resolution time and the output
delay. In sleep all three outputs are held low. After sleep falls the gated rail takes the wake delay,
ready is set at the next clk rise, and the first race after that raises valid. An unknown challenge or
code at launch gives unknown response and flag.

The parameter file holds one entry a line. A missing or unreadable entry stops the run with $fatal.

| entry | unit | source |
|---|---|---|
| `nominal KIND SETTING SIDE value` | ps | one-stage corner run (KIND: launch, fall, rise, end) |
| `sigma EDGE SETTING SIDE value` | ps | one-stage mismatch chain on the sample |
| `pull EDGE SETTING value` | share | one-stage corner run, inputs 8 ps apart both ways |
| `delay POSITION SETTING SIDE value` | ps | whole-path fitting races, in place of nominal and sigma |
| `offset_ps` | ps | core_offset, extracted core, typed in per corner |
| `jitter_ps` | ps | .noise of the stage at its trip point, an estimate |
| `tau_ps`, `step_ps`, `shadow_delay_ps` | ps | tau and injector benches at tt, typed in |
| `skew_full_ps`, `main_window_ps`, `output_delay_ps`, `wake_delay_ps` | ps | typed in |

## Benches

The four benches are command benches in `signoff/kazrace.toml` on the extracted core. Each runs its
transistor decks (at most two ngspice runs at a time, one thread each), writes the parameter file and
runs the model through `benches/model_races.sv`, which reads each response at the host's sample. A
figure is printed only if every race was traced once, in order, and reached the pins with valid high and
the response the model decided.

| bench | transistor runs | model runs | figure |
|---|---|---|---|
| model_delay | `benches/stage.sp` and `benches/stage_noise.sp` on nominal models, `benches/path.sp` under 0x0000, 0xffff, 0x5555 and 0xa5c3 | nominal chip, same challenges | error_pct, the worst path delay error |
| model_skew | `benches/path.sp` on the sample under the fitting challenges 0x0000, 0xffff, 0x5555, 0xaaaa and 16 fixed further ones | the sample's fitted delays and pulls, no jitter | error_ratio, the worst skew error over the further challenges against 2 ps or 15% |
| uniqueness | stage and noise runs on nominal models, `benches/stage_mismatch.sp` on the sample | chip seeds 1 to 40, 64 fixed challenges, code 0 | hd_pct, and hamming.txt with the distance of every pair |
| stability | stage, noise and mismatch runs at tt, slow and fast (headers moved from the run's own, mismatch seed 1) | the same 40 chips and 64 challenges at each corner | flip_pct of the bits more than four steps from their flip at tt |

Path delay is taken from the launch crossing to the mean of the two path-end crossings, at half the
rail. The one-stage runs time each stage from its own input crossings, so a driver's mismatch cancels.
In model_skew a stage is seen in each setting twice in the fitting races, once with each setting of its
neighbours. Its delay is the mean of the two with the pull taken out, and the pull of each kind of inner
stage is fitted from how the delay difference moves with the input skew between the two.

## Results

From our runs of commit 28a03a9 (`signoff sim`), model against the extracted core with the chain as
schematic, fed from the supply directly:

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| model_delay.error_pct | at most 10 | 1.36 | 1.54 | 1.29 |
| model_skew.error_ratio, samples 1 and 2 | at most 1 | 0.68, 0.80 | | |
| uniqueness.hd_pct, samples 1 and 2 | 40 to 60 | 50.04, 49.93 | 49.98, 50.17 | 49.83, 49.92 |
| stability.flip_pct (228 stable bits of 2560) | at most 2 (stretch) | 0 | 0 | 0 |

The path delay at tt is 1.17 to 1.30 ns on transistors and 1.17 to 1.32 ns in the model over the four
challenges. It depends on the challenge because a crossed stage is about 20 ps slower on a falling output
and 20 ps faster on a rising one than a straight stage.

| quantity, nominal, per side | tt | slow | fast |
|---|---|---|---|
| launch stage, straight / crossed (ps) | 55.5 / 74.7 | 91.0 / 127.7 | 39.1 / 51.0 |
| inner stage, falling output, straight / crossed (ps) | 60.9 / 80.4 | 109.2 / 141.9 | 39.2 / 52.6 |
| inner stage, rising output, straight / crossed (ps) | 78.8 / 59.3 | 133.6 / 95.7 | 52.6 / 41.3 |
| path-end stage into the core, straight / crossed (ps) | 132.0 / 113.4 | 209.4 / 173.6 | 93.8 / 83.3 |
| pull, falling output, straight / crossed | 0.001 / 0.090 | 0.025 / 0.154 | -0.011 / 0.035 |
| pull, rising output, straight / crossed | 0.073 / 0.019 | 0.157 / 0.025 | 0.008 / 0.015 |
| stage sigma, range over edge, setting and side (ps) | 0.84 to 2.00 | 1.55 to 4.61 | 0.52 to 1.18 |
| model skew sigma over 40 chips and 64 challenges (ps) | 5.4 to 5.8 | 8.5 to 9.8 | 4.8 to 5.0 |
| race jitter, .noise estimate (ps) | 0.43 | 0.31 | 0.36 |
| arbiter offset, typed in (ps) | 0.024 | 0.044 | 0.015 |

The nominal delays and pulls come from model_delay's and stability's one-stage runs, the sigmas and the
skew sigma from the two uniqueness samples. The model's skew sigma at tt sits beside the 5.8 ps at the
core inputs over ten race samples and the 6.4 ps of the chain bench (README).

## Limits

- The jitter is an estimate, since ngspice devices are silent in transient. The stage is held at its trip
  point, its output noise from .noise is integrated from 1 GHz to 1 THz, and the result is divided by
  the output slope at half the rail and multiplied by the square root of the 32 stage outputs of a race.
  KLU is not used, because it breaks .noise.
- The path-end and launch stages' spread is scaled from the inner stages' rather than measured, because
  a mismatch chain loaded by the core would cost a core a stage.
- The nominal pull is read at 8 ps of input skew in a stage whose neighbours share its setting. On the
  tt samples the fitting races gave 0.051 to 0.058 for a rising straight output and 0.079 to 0.083 for a
  falling crossed one, against 0.073 and 0.090 here, so the nominal model may hold the skew of a chip
  slightly too tightly.
- The arbiter offset is typed in per corner. A nominal run of the core alone takes about a minute at tt
  (54 s in our run of core_offset on 73b917b), more than a whole model bench may take. The injector step
  in the stability margin is typed in at 2.3 ps for the same reason.
- The skew at full level (15 ps), the main window (100 ps) and the output and wake delays only time the
  outputs and decide which races are undecided. No figure here depends on them.
- model_skew's worst ratio is 0.80 on sample 2, so the margin is narrow.
