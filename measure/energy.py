import os
import sys

from measure.waves import MeasureError, main, read_wrdata, report, run_dir, supply

WARM_UP_CYCLES = 2


def integral(wave, start, stop, clip=False):
    total = 0.0
    points = [(when, value) for when, value in zip(wave.time, wave.value) if start < when < stop]
    points = [(start, wave.at(start))] + points + [(stop, wave.at(stop))]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if clip:
            v0, v1 = max(v0, 0.0), max(v1, 0.0)
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return total


def check_responses(waves, rises, vdd):
    """Every integrated cycle made exactly one response, and valid was high when it closed."""
    done, valid = waves["v(xdut.done)"], waves["v(valid)"]
    for opening, closing in zip(rises, rises[1:]):
        count = len(done.crossings(vdd / 2, "rise", opening, closing))
        if count != 1:
            raise MeasureError(f"{count} done rises in the cycle from {opening * 1e9:.2f} to {closing * 1e9:.2f} ns")
        if valid.level(closing, vdd) != 1:
            raise MeasureError(f"valid is not high at the clk rise at {closing * 1e9:.2f} ns")


def measure(waves, vdd):
    missing = [name for name in ("v(clk)", "i(vdd)", "v(xdut.done)", "v(valid)") if name not in waves]
    if missing:
        raise MeasureError("waves missing: " + ", ".join(missing))
    meters = [name for name in waves if name.startswith("i(vmeter_")]
    if not meters:
        raise MeasureError("no input meters in the waves")
    rises = waves["v(clk)"].crossings(vdd / 2, "rise")
    cycles = len(rises) - 1 - WARM_UP_CYCLES
    if cycles < 1:
        raise MeasureError(f"{len(rises)} clk rises: no whole cycle after the warm-up")
    check_responses(waves, rises[WARM_UP_CYCLES:], vdd)
    start, stop = rises[WARM_UP_CYCLES], rises[-1]
    # the supply source's current flows into its positive node, so the macro's draw is its negative
    supply_energy = -vdd * integral(waves["i(vdd)"], start, stop)
    # a host driver takes from its own supply only the charging current
    input_energy = sum(vdd * integral(waves[name], start, stop, clip=True) for name in meters)
    print(f"{cycles} whole cycles from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
          f"{len(meters)} metered inputs", file=sys.stderr)
    return {
        "energy_pj": (supply_energy + input_energy) / cycles * 1e12,
        "supply_pj": supply_energy / cycles * 1e12,
        "input_pj": input_energy / cycles * 1e12,
    }


def run():
    figures = measure(read_wrdata(os.path.join(run_dir(), "energy.txt")), supply())
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main(run)
