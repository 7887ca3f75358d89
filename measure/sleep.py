import os
import sys

from measure.waves import MeasureError, main, read_wrdata, report, run_dir, supply

WINDOW_SHARE = 0.5
SETTLED_TOLERANCE = 0.05
COLLAPSED_SHARE = 0.1


def mean(wave, start, stop):
    points = [(when, value) for when, value in zip(wave.time, wave.value) if start < when < stop]
    points = [(start, wave.at(start))] + points + [(stop, wave.at(stop))]
    area = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def measure(waves, vdd):
    needed = ["i(vdd)", "input_current", "v(xdut.vgated)"]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError("waves missing: " + ", ".join(missing))
    supply_current, input_current = waves["i(vdd)"], waves["input_current"]
    rail = waves["v(xdut.vgated)"]

    # the late window, split in halves that must agree, so that a rail still collapsing shows
    end = supply_current.time[-1]
    start = end - WINDOW_SHARE * (end - supply_current.time[0])
    middle = 0.5 * (start + end)
    # the supply source's current flows into its positive node, so the macro's draw is its negative
    early, late = -mean(supply_current, start, middle), -mean(supply_current, middle, end)
    if abs(early - late) > SETTLED_TOLERANCE * max(abs(early), abs(late)):
        raise MeasureError(f"supply current not settled: {early * 1e9:.3g} nA, then {late * 1e9:.3g} nA")
    rail_end = rail.at(end)
    if rail_end > COLLAPSED_SHARE * vdd:
        raise MeasureError(f"gated rail still at {rail_end:.3g} V at the end of the run")

    print(f"window {start * 1e6:.2f} to {end * 1e6:.2f} us", file=sys.stderr)
    return {
        "leakage_na": -mean(supply_current, start, end) * 1e9,
        "input_leakage_na": mean(input_current, start, end) * 1e9,
        "vgated_v": rail_end,
    }


def run():
    figures = measure(read_wrdata(os.path.join(run_dir(), "sleep.txt")), supply())
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main(run)
