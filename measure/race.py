"""Race bench: right responses, response time and skew spread of the whole macro."""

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


def measure(waves, vdd, responses):
    needed = ["v(clk)", "v(response)", "v(valid)", "v(xdut.path_top)", "v(xdut.path_bottom)",
              "v(xdut.done)", "v(xdut.vgated)"] + CODE_PINS
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError("waves missing: " + ", ".join(missing))
    top, bottom = waves["v(xdut.path_top)"], waves["v(xdut.path_bottom)"]
    response, valid, done = waves["v(response)"], waves["v(valid)"], waves["v(xdut.done)"]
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
        bit = response.level(sample, vdd)
        flagged = valid.level(sample, vdd)
        expected = None
        if skew > SKEW_DEADBAND:
            expected = 1
        elif skew < -SKEW_DEADBAND:
            expected = 0
        bad = bit is None or flagged != 1 or (expected is not None and bit != expected)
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
        if not any(codes):
            code_zero_skews.append(skew)
        low = min(rail.value[index] for index, when in enumerate(rail.time) if launch <= when <= finished)
        droop = max(droop, rail.at(launch) - low)
        print(f"response {number}: skew {skew * 1e12:+.2f} ps, response {bit}, valid {flagged}, "
              f"time {(settle - start) * 1e9:.2f} ns{'  WRONG' if bad else ''}", file=sys.stderr)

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
