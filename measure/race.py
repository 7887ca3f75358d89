import os
import sys

from measure.waves import MeasureError, main, read_wrdata, report, run_dir, supply

CODE_PINS = [f"v(inj_top{bit})" for bit in range(5)] + [f"v(inj_bottom{bit})" for bit in range(5)]
SKEW_DEADBAND = 1e-12


def cycles(clk, vdd):
    """Pairs of (clk rise, following clk fall), and the rise that ends each pair."""
    rises = clk.crossings(vdd / 2, "rise")
    falls = clk.crossings(vdd / 2, "fall")
    pairs = []
    for index, rise in enumerate(rises[:-1]):
        following = [fall for fall in falls if rise < fall < rises[index + 1]]
        if not following:
            raise MeasureError(f"clk has no fall between rises at {rise:g} and {rises[index + 1]:g} s")
        pairs.append((rise, following[0], rises[index + 1]))
    return pairs


def judge(bit, flag_bit, valid_bit, main_bit, shadow_bit, skew):
    """Reasons why one host sample is wrong; empty when it is right."""
    reasons = []
    if valid_bit != 1:
        reasons.append("valid low or mid-rail")
    if bit is None:
        reasons.append("response mid-rail")
    if flag_bit is None:
        reasons.append("flag mid-rail")
    if main_bit is None or shadow_bit is None:
        reasons.append("main or shadow mid-rail at done")
    else:
        if flag_bit is not None and flag_bit != main_bit ^ shadow_bit:
            reasons.append(f"flag {flag_bit} against main {main_bit} xor shadow {shadow_bit}")
        if bit is not None and bit != shadow_bit:
            reasons.append(f"response {bit} against shadow {shadow_bit}")
    if bit is not None:
        if (skew > SKEW_DEADBAND and bit != 1) or (skew < -SKEW_DEADBAND and bit != 0):
            reasons.append("response against the skew sign")
    return reasons


def measure(waves, vdd, responses):
    needed = ["v(clk)", "v(response)", "v(flag)", "v(valid)", "v(xdut.path_top)", "v(xdut.path_bottom)",
              "v(xdut.done)", "v(xdut.vgated)", "v(xdut.xcore.main)", "v(xdut.xcore.shadow)"] + CODE_PINS
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError("waves missing: " + ", ".join(missing))
    top, bottom = waves["v(xdut.path_top)"], waves["v(xdut.path_bottom)"]
    response, flag, valid, done = waves["v(response)"], waves["v(flag)"], waves["v(valid)"], waves["v(xdut.done)"]
    core_main, core_shadow = waves["v(xdut.xcore.main)"], waves["v(xdut.xcore.shadow)"]
    rail = waves["v(xdut.vgated)"]

    races = cycles(waves["v(clk)"], vdd)
    if len(races) < responses:
        raise MeasureError(f"{len(races)} clock cycles, expected {responses}")

    wrong = 0
    times = []
    code_zero_skews = []
    droop = 0.0
    for number, (start, launch, sample) in enumerate(races[:responses], start=1):
        try:
            arrival_top = top.first_crossing(vdd / 2, "rise", launch, sample)
            arrival_bottom = bottom.first_crossing(vdd / 2, "rise", launch, sample)
            finished = done.first_crossing(vdd / 2, "rise", launch, sample)
        except MeasureError as error:
            print(f"response {number}: missing ({error})", file=sys.stderr)
            wrong += 1
            continue
        skew = arrival_bottom - arrival_top

        # PINS AT THE HOST SAMPLE
        bit = response.level(sample, vdd)
        flag_bit = flag.level(sample, vdd)
        valid_bit = valid.level(sample, vdd)

        # CORE DECISIONS AS REGISTERED
        rail_at_done = rail.at(finished)
        main_bit = core_main.level(finished, rail_at_done)
        shadow_bit = core_shadow.level(finished, rail_at_done)

        reasons = judge(bit, flag_bit, valid_bit, main_bit, shadow_bit, skew)
        bad = bool(reasons)
        wrong += bad
        if bad:
            # a late or wrong response is followed up to the next launch, so its time shows beyond the cycle
            later = [launch_next for _, launch_next, _ in races if launch_next > sample]
            stop = later[0] if later else response.time[-1]
        else:
            stop = sample
        settle = max(response.settled(vdd, start, stop), finished)
        times.append(settle - start)
        codes = [waves[pin].level(launch, vdd) for pin in CODE_PINS]
        if None in codes:
            raise MeasureError(f"response {number}: a code pin is not at a full level at launch")
        step = sum(codes[5 + bit] << bit for bit in range(5)) - sum(codes[bit] << bit for bit in range(5))
        if not step:
            code_zero_skews.append(skew)
        low = min(rail.value[index] for index, when in enumerate(rail.time) if launch <= when <= finished)
        droop = max(droop, rail.at(launch) - low)
        print(f"response {number}: step {step:+d}, skew {skew * 1e12:+.2f} ps, main {main_bit}, shadow {shadow_bit}, "
              f"response {bit}, flag {flag_bit}, valid {valid_bit}, time {(settle - start) * 1e9:.2f} ns"
              + ("  WRONG: " + ", ".join(reasons) if bad else ""), file=sys.stderr)

    if not times:
        raise MeasureError("no response arrived")
    if len(code_zero_skews) < 2:
        raise MeasureError("fewer than two code-0 responses to spread")
    return {
        "wrong_responses": wrong,
        "response_time_ns": max(times) * 1e9,
        "skew_spread_ps": (max(code_zero_skews) - min(code_zero_skews)) * 1e12,
        "droop_mv": droop * 1e3,
    }


def run():
    folder = run_dir()
    figures = measure(read_wrdata(os.path.join(folder, "race.txt")), supply(), 8)
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main(run)
