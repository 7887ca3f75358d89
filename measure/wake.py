import os
import sys

from measure.injector import BOTTOM_PINS, TOP_PINS, code
from measure.waves import MeasureError, main, read_wrdata, report, run_dir, supply

COLLAPSED_SHARE = 0.1
RAIL_SHARE = 0.95


def step(waves, when, vdd):
    """Signed injector step: positive delays the bottom path."""
    codes = [code(waves, pins, when, vdd) for pins in (TOP_PINS, BOTTOM_PINS)]
    if codes[0] and codes[1]:
        raise MeasureError("injector codes on both paths")
    return codes[1] - codes[0]


def measure(waves, vdd):
    needed = ["v(sleep)", "v(clk)", "v(valid)", "v(response)", "v(xdut.vgated)", "v(xdut.ready)",
              "v(xdut.done)"] + TOP_PINS + BOTTOM_PINS
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError("waves missing: " + ", ".join(missing))
    sleep, clk, valid, response = waves["v(sleep)"], waves["v(clk)"], waves["v(valid)"], waves["v(response)"]
    rail, ready, done = waves["v(xdut.vgated)"], waves["v(xdut.ready)"], waves["v(xdut.done)"]
    threshold = vdd / 2

    release = sleep.first_crossing(threshold, "fall")
    rail_at_release = rail.at(release)
    if rail_at_release > COLLAPSED_SHARE * vdd:
        raise MeasureError(f"gated rail at {rail_at_release:.3g} V at release, not collapsed")
    rail_up = rail.first_crossing(RAIL_SHARE * vdd, "rise", release)

    # the first race after ready: launched at the next clk fall, finished at the next done
    ready_rise = ready.first_crossing(threshold, "rise", release)
    launch = clk.first_crossing(threshold, "fall", ready_rise)
    first_done = done.first_crossing(threshold, "rise", launch)
    finished = [when for when in done.time if launch <= when <= first_done]
    droop = rail.at(launch) - min(rail.at(when) for when in finished)

    # valid must be low from the start of the run until that done, and high at the end
    if valid.value[-1] < threshold:
        raise MeasureError("valid is low at the end of the run")
    rises = valid.crossings(threshold, "rise")
    early = valid.value[0] >= threshold or any(when < first_done for when in rises)
    valid_rise = rises[-1] if rises else valid.time[0]

    # the first race has a defined winner, which the response pin must show as valid rises
    signed_step = step(waves, launch, vdd)
    if signed_step == 0:
        raise MeasureError("the injector codes are 0, so the first race has no defined winner")
    expected = 1 if signed_step > 0 else 0
    bit = response.level(valid_rise, vdd)
    wrong = int(not rises or bit != expected)
    if wrong:
        print(f"response is {bit if bit is not None else 'mid-rail'} as valid rises at {valid_rise * 1e9:.2f} ns, "
              f"expected {expected} for a step of {signed_step:+d}", file=sys.stderr)

    print(f"release {release * 1e9:.2f} ns, ready {ready_rise * 1e9:.2f} ns, launch {launch * 1e9:.2f} ns, "
          f"done {first_done * 1e9:.2f} ns, valid {valid_rise * 1e9:.2f} ns, response {bit}", file=sys.stderr)
    return {
        "wake_ns": (valid_rise - release) * 1e9,
        "rail_at_release_v": rail_at_release,
        "rail_95_ns": (rail_up - release) * 1e9,
        "droop_mv": droop * 1e3,
        "early_valid": int(early),
        "response_errors": wrong,
    }


def run():
    figures = measure(read_wrdata(os.path.join(run_dir(), "wake.txt")), supply())
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main(run)
