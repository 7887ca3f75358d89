import os
import sys

from measure.injector import BOTTOM_PINS, TOP_PINS, race_skews
from measure.waves import MeasureError, main, read_wrdata, report, run_dir

# adjacent signed steps raced by the bench: around code 0 and at the carries into bit 4
PAIRS = [(-16, -15), (-1, 0), (0, 1), (15, 16)]
CODES = sorted({code for pair in PAIRS for code in pair} | {-31, 31})
CORES = ("quiet", "racing")


def core_waves(waves, core):
    needed = ["v(launch_source)", f"v({core}_rail)", f"v({core}_top)", f"v({core}_bottom)"] + TOP_PINS + BOTTOM_PINS
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError("waves missing: " + ", ".join(missing))
    view = {pin: waves[pin] for pin in TOP_PINS + BOTTOM_PINS}
    view["v(vgated)"] = waves[f"v({core}_rail)"]
    view["v(launch_top)"] = waves["v(launch_source)"]
    view["v(in_top)"] = waves[f"v({core}_top)"]
    view["v(in_bottom)"] = waves[f"v({core}_bottom)"]
    return view


def droop(view):
    """Largest fall of the rail from each launch to the later core input's arrival."""
    rail, launch = view["v(vgated)"], view["v(launch_top)"]
    worst = 0.0
    for start in launch.crossings(rail.at(0) / 2, "rise"):
        level = rail.at(start)
        arrival = max(view[name].first_crossing(level / 2, "rise", start) for name in ("v(in_top)", "v(in_bottom)"))
        low = min([value for when, value in zip(rail.time, rail.value) if start <= when <= arrival] + [rail.at(arrival)])
        worst = max(worst, level - low)
    return worst


def measure(waves):
    views = {core: core_waves(waves, core) for core in CORES}
    skews = {}
    for core, view in views.items():
        skews[core] = race_skews(view)
        absent = [code for code in CODES if code not in skews[core]]
        if absent:
            raise MeasureError(f"{core} core: codes not raced: " + " ".join(f"{code:+d}" for code in absent))
    droops = {core: droop(view) for core, view in views.items()}
    if droops["racing"] <= droops["quiet"]:
        raise MeasureError(f"the racing core's rail drooped {droops['racing'] * 1e3:.1f} mV, no more than the "
                           f"quiet core's {droops['quiet'] * 1e3:.1f} mV: the chain did not race")

    shifts, racing_steps = [], []
    for low, high in PAIRS:
        quiet_step = skews["quiet"][high] - skews["quiet"][low]
        racing_step = skews["racing"][high] - skews["racing"][low]
        shifts.append(abs(racing_step - quiet_step))
        racing_steps.append(racing_step)
        print(f"step {low:+d} to {high:+d}: {quiet_step * 1e12:.3f} ps quiet, {racing_step * 1e12:.3f} ps racing",
              file=sys.stderr)
    offset = skews["racing"][0] - skews["quiet"][0]
    drift = max(abs(skews["racing"][code] - skews["quiet"][code] - offset) for code in CODES)
    return {
        "step_shift_ps": max(shifts) * 1e12,
        "skew_drift_ps": drift * 1e12,
        "racing_step_min_ps": min(racing_steps) * 1e12,
        "racing_step_max_ps": max(racing_steps) * 1e12,
        "quiet_droop_mv": droops["quiet"] * 1e3,
        "racing_droop_mv": droops["racing"] * 1e3,
    }


def run():
    figures = measure(read_wrdata(os.path.join(run_dir(), "injector_droop.txt")))
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main(run)
