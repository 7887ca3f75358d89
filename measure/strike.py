import os
import sys

from measure.waves import (MeasureError, core_arrivals, final_rail, finite, main, read_races, read_wrdata, report,
                           run_dir, supply)

NEEDED = ["v(vgated)", "v(clk)", "v(in_top)", "v(in_bottom)", "v(xcore.q)", "v(xcore.qb)", "v(xcore.arbiter_clock)",
          "v(xcore.xshadow.shadow_clock)", "v(xcore.main)", "v(xcore.shadow)", "v(done)", "v(response)", "v(flag)",
          "v(valid)", "i(vmeter_q)", "i(vmeter_qb)", "v(xcore.xarbiter.sense_top)", "v(xcore.xarbiter.sense_bottom)"]

# The pulse begins and ends where its meter passes this share of the peak.
EDGE_SHARE = 0.05

# The latch counts as decided once |q - qb| exceeds this share of the rail.
DECIDED_SHARE = 0.5

# A race must have a clear winner for the strike to act against it.
LEAST_SKEW = 5e-12


def read_record(path):
    """Races as (launch skew in ps, waveform file name)."""
    return read_races(path, "races at launch skews in ps", finite)[0]


def pulse(meter):
    """Start, end and charge of the strike current in a meter."""
    peak = max(meter.value)
    if peak <= 0:
        raise MeasureError(f"{meter.name}: no strike current")
    start = meter.first_crossing(EDGE_SHARE * peak, "rise")
    end = meter.crossings(EDGE_SHARE * peak, "fall", start)
    if not end:
        raise MeasureError(f"{meter.name}: the strike never ends")
    points = list(zip(meter.time, meter.value))
    charge = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return start, end[-1], charge


def judge(waves, vdd):
    """Reasons why one struck race is wrong, and the timing of its strike."""
    rail = final_rail(waves, NEEDED)

    # RACE
    arrival_top, arrival_bottom = core_arrivals(waves, rail)
    skew = arrival_bottom - arrival_top
    if abs(skew) < LEAST_SKEW:
        raise MeasureError(f"skew of {skew * 1e12:.3g} ps at the core inputs has no clear winner")
    natural = 1 if skew > 0 else 0
    clock = waves["v(xcore.arbiter_clock)"].first_crossing(rail / 2, "rise", max(arrival_top, arrival_bottom))
    shadow_clock = waves["v(xcore.xshadow.shadow_clock)"].first_crossing(rail / 2, "rise", clock)

    # STRIKE
    # the race leaves qb high when the top path wins, and the strike drains the high node
    struck, spared = ("i(vmeter_qb)", "i(vmeter_q)") if natural else ("i(vmeter_q)", "i(vmeter_qb)")
    start, end, charge = pulse(waves[struck])
    if max(abs(value) for value in waves[spared].value) > EDGE_SHARE * max(waves[struck].value):
        raise MeasureError(f"{spared} carries current: the strike is on the wrong node")
    # the main sampler's sense node on the winning side falls: sense_top when the top path wins
    core_main = waves["v(xcore.main)"]
    falling, staying = ("v(xcore.xarbiter.sense_top)", "v(xcore.xarbiter.sense_bottom)") if natural else \
        ("v(xcore.xarbiter.sense_bottom)", "v(xcore.xarbiter.sense_top)")
    decisions = waves[falling].crossings(0.1 * rail, "fall", clock)
    decided = decisions[0] if decisions else start
    timing = {
        "skew_ps": skew * 1e12,
        "charge_fc": charge * 1e15,
        "main_to_strike_ps": (start - decided) * 1e12,
        "strike_to_shadow_ps": (shadow_clock - end) * 1e12,
    }

    # ORDER OF EVENTS
    # q - qb is negative while the top path's decision stands
    reasons = []
    difference = waves["v(xcore.q)"] - waves["v(xcore.qb)"]
    before, sampled = difference.at(start), difference.at(shadow_clock)
    if not decisions or decided > start or waves[staying].level(start, rail) != 1:
        reasons.append(f"main sampler not decided for {natural} when the strike began")
    if abs(before) < DECIDED_SHARE * rail or (before < 0) != bool(natural):
        reasons.append(f"latch not decided for {natural} when the strike began (q - qb = {before:.3f} V)")
    if shadow_clock <= end:
        reasons.append("shadow clock rose before the strike ended")
    if sampled == 0 or (sampled < 0) == bool(natural):
        reasons.append(f"latch not flipped at the shadow clock (q - qb = {sampled:.3f} V)")
    done = waves["v(done)"].crossings(rail / 2, "rise", clock)
    samples = waves["v(clk)"].crossings(vdd / 2, "rise", done[0]) if done else []
    if not samples:
        reasons.append("no done, or no host sample after it")
        return reasons, timing
    done, sample = done[0], samples[0]
    after = difference.at(done)
    if abs(after) < DECIDED_SHARE * rail or (after < 0) == bool(natural):
        reasons.append(f"latch not flipped at done (q - qb = {after:.3f} V)")

    # CORE AS REGISTERED AND PINS AT THE HOST SAMPLE
    main_bit = core_main.level(done, rail)
    shadow_bit = waves["v(xcore.shadow)"].level(done, rail)
    if main_bit != natural:
        reasons.append(f"main {main_bit} at done, not {natural}")
    if shadow_bit != 1 - natural:
        reasons.append(f"shadow {shadow_bit} at done, not the flipped {1 - natural}")
    flag_bit = waves["v(flag)"].level(sample, vdd)
    response_bit = waves["v(response)"].level(sample, vdd)
    valid_bit = waves["v(valid)"].level(sample, vdd)
    if flag_bit != 1:
        reasons.append(f"flag pin {flag_bit} at the host sample")
    if response_bit is None or response_bit != shadow_bit:
        reasons.append(f"response pin {response_bit} at the host sample, shadow {shadow_bit}")
    if valid_bit != 1:
        reasons.append(f"valid pin {valid_bit} at the host sample")
    return reasons, timing


def measure(races, vdd):
    if not races:
        raise MeasureError("no struck race")
    signs = set()
    errors = 0
    timings = []
    for launch, waves in races:
        reasons, timing = judge(waves, vdd)
        signs.add(timing["skew_ps"] > 0)
        errors += bool(reasons)
        timings.append(timing)
        print(f"launch {launch:+g} ps: skew {timing['skew_ps']:+.2f} ps, {timing['charge_fc']:.1f} fC, "
              f"{timing['main_to_strike_ps']:.0f} ps after main decided, {timing['strike_to_shadow_ps']:.0f} ps "
              f"before the shadow clock" + ("  WRONG: " + ", ".join(reasons) if reasons else ""), file=sys.stderr)
    if signs != {True, False}:
        raise MeasureError("the struck races do not cover both signs of skew")
    return {
        "strike_errors": errors,
        "strike_fc": min(timing["charge_fc"] for timing in timings),
        "main_to_strike_ps": min(timing["main_to_strike_ps"] for timing in timings),
        "strike_to_shadow_ps": min(timing["strike_to_shadow_ps"] for timing in timings),
    }


def run():
    folder = run_dir()
    races = [(launch, read_wrdata(os.path.join(folder, name)))
             for launch, name in read_record(os.path.join(folder, "strike.txt"))]
    for name, value in measure(races, supply()).items():
        report(name, value)


if __name__ == "__main__":
    main(run)
