import argparse
import math
import os
import re
import sys

from measure import arbiter, tau
from measure.injector import STEPS, race_skews
from measure.wake import measure as wake_figures
from measure.waves import MeasureError, read_wrdata

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
LIMIT_BYTES = 80_000
RESPONSE_BITS = 64
SETTLE_LIMIT_NS = 2


# READING

def folder_of(spec, bench, run):
    folder = os.path.join(spec, bench, run)
    if not os.path.isdir(folder):
        raise MeasureError(f"no run folder {folder}")
    return folder


def injector_curve(folder):
    """Skew at the core inputs in ps against the signed step, every step from -31 to +31."""
    skews = race_skews(read_wrdata(os.path.join(folder, "injector.txt")))
    absent = [step for step in STEPS if step not in skews]
    if absent:
        raise MeasureError(f"{folder}: steps not raced: " + " ".join(f"{step:+d}" for step in absent))
    return [(step, skews[step] * 1e12) for step in STEPS]


def settle_points(spec, corner):
    """(skew at the core inputs in ps, arbiter clock to a full output level in ns) over the arbiter sweep."""
    bench = os.path.join(spec, "arbiter")
    if not os.path.isdir(bench):
        raise MeasureError(f"no arbiter runs in {spec}")
    pattern = re.compile(rf"{re.escape(corner)}_skew_ps_-?[0-9.]+")
    points = []
    for name in sorted(os.listdir(bench)):
        if not pattern.fullmatch(name):
            continue
        figures = arbiter.measure(read_wrdata(os.path.join(bench, name, "arbiter.txt")))
        points.append((figures["skew_measured_ps"], figures["settle_ns"]))
    if not points:
        raise MeasureError(f"no arbiter runs at {corner} in {bench}")
    return sorted(points)


def resolution_points(folder):
    """(launch skew from the decision flip in ps, latch resolution after the later input in ps) and tau in ps.

    The tau bench fits its slope against the launch skew's distance from the flip, so the points
    are placed on that axis too.
    """
    record, flip = tau.read_record(os.path.join(folder, "tau.txt"))
    races = [(launch, read_wrdata(os.path.join(folder, name))) for launch, name in record]
    tau_ps = tau.measure(races, flip)["tau_ps"]
    points = []
    for launch, waves in races:
        _, time, _, _ = tau.resolution(waves)
        points.append((abs(launch - flip), time * 1e12))
    return sorted(points), tau_ps


def wake_traces(folder):
    """Sleep, gated rail, ready and valid in volts against ns, and the wake time in ns."""
    waves = read_wrdata(os.path.join(folder, "wake.txt"))
    if "v(sleep)" not in waves:
        raise MeasureError(f"{folder}: no sleep wave")

    # sleep is held at vdd until release, so its first point gives the supply
    vdd = waves["v(sleep)"].value[0]
    if vdd <= 0:
        raise MeasureError(f"{folder}: sleep starts low, so the run did not start in sleep")
    wake_ns = wake_figures(waves, vdd)["wake_ns"]
    names = {"sleep": "v(sleep)", "gated rail": "v(xdut.vgated)", "ready": "v(xdut.ready)", "valid": "v(valid)"}
    traces = {}
    for label, name in names.items():
        wave = waves[name]
        traces[label] = ([when * 1e9 for when in wave.time], wave.value)
    return traces, wake_ns


def hamming_counts(path):
    """Pairs of model chips by Hamming distance: counts for 0 to 64 bits, the mean in %, and the pair count."""
    if not os.path.isfile(path):
        raise MeasureError(f"no Hamming distance file {path}")
    pairs = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 3:
                    raise ValueError
                first, second, distance = (int(field) for field in fields)
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line")
            if first == second or not 0 <= distance <= RESPONSE_BITS:
                raise MeasureError(f"{path}:{number}: not a pair of two seeds and 0 to {RESPONSE_BITS} bits")
            key = (min(first, second), max(first, second))
            if key in pairs:
                raise MeasureError(f"{path}:{number}: seeds {key[0]} and {key[1]} paired twice")
            pairs[key] = distance

    seeds = {seed for pair in pairs for seed in pair}
    expected = len(seeds) * (len(seeds) - 1) // 2
    if not pairs or len(pairs) != expected:
        raise MeasureError(f"{path}: {len(pairs)} pairs of {len(seeds)} seeds, expected every pair ({expected})")
    counts = [0] * (RESPONSE_BITS + 1)
    for distance in pairs.values():
        counts[distance] += 1
    mean = sum(pairs.values()) / len(pairs) / RESPONSE_BITS * 100
    return counts, mean, len(pairs)


def uniqueness_runs(spec):
    """Hamming distance files of the uniqueness bench at the typical corner, by run folder name."""
    bench = os.path.join(spec, "uniqueness")
    if not os.path.isdir(bench):
        raise MeasureError(f"no uniqueness runs in {spec}")
    runs = [name for name in sorted(os.listdir(bench)) if name == "tt" or name.startswith("tt_")]
    if not runs:
        raise MeasureError(f"no uniqueness run at tt in {bench}")
    return [(name, hamming_counts(os.path.join(bench, name, "hamming.txt"))) for name in runs]


# DRAWING

def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=100, metadata={"Software": "doc/plot_datasheet.py"})
    size = os.path.getsize(png)
    if size >= LIMIT_BYTES:
        os.remove(png)
        raise MeasureError(f"{png} came out at {size} bytes, over {LIMIT_BYTES}")
    print(f"wrote {png}, {size} bytes")


def plot_injector(pyplot, spec, png):
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        curve = injector_curve(folder_of(spec, "injector", corner))
        axes.plot([step for step, _ in curve], [skew for _, skew in curve], ".-", markersize=3,
                  color=COLOURS[corner], label=corner)
    axes.set_xlabel("signed step (inj_bottom - inj_top)")
    axes.set_ylabel("skew at the core inputs (ps)")
    axes.set_title("Injector sweep, extracted core")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, png)


def plot_arbiter(pyplot, spec, png):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.6))
    for corner in CORNERS:
        points = settle_points(spec, corner)
        left.plot([skew for skew, _ in points], [settle for _, settle in points], "o-", markersize=3,
                  color=COLOURS[corner], label=corner)
        points, tau_ps = resolution_points(folder_of(spec, "tau", corner))
        right.plot([skew for skew, _ in points], [time for _, time in points], "o", color=COLOURS[corner],
                   label=f"{corner}, tau {tau_ps:.1f} ps")

        # fitted slope through the mean of the points
        mean_log = sum(math.log(skew) for skew, _ in points) / len(points)
        mean_time = sum(time for _, time in points) / len(points)
        span = [points[0][0] / 2, points[-1][0] * 2]
        right.plot(span, [mean_time - tau_ps * (math.log(skew) - mean_log) for skew in span], "-",
                   color=COLOURS[corner], linewidth=0.8)
    left.axhline(SETTLE_LIMIT_NS, color="black", linestyle="--", linewidth=0.8, label="limit")
    left.set_xscale("symlog", linthresh=1)
    left.set_xticks([-50, -10, -1, 0, 1, 10, 50], ["-50", "-10", "-1", "0", "1", "10", "50"])
    left.set_xlabel("skew at the core inputs (ps)")
    left.set_ylabel("arbiter clock to full level (ns)")
    left.set_title("Arbiter sweep", fontsize=10)
    left.set_ylim(0, SETTLE_LIMIT_NS * 1.1)
    left.grid(alpha=0.3)
    left.legend(fontsize=8)
    right.set_xscale("log")
    right.set_xlabel("launch skew from the decision flip (ps)")
    right.set_ylabel("latch resolution after later input (ps)")
    right.set_title("Near the decision flip", fontsize=10)
    right.grid(alpha=0.3)
    right.legend(fontsize=8)
    save(figure, png)


def plot_wake(pyplot, spec, png):
    traces, wake_ns = wake_traces(folder_of(spec, "wake", "slow"))
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    colours = {"sleep": "tab:gray", "gated rail": "tab:red", "ready": "tab:blue", "valid": "tab:green"}
    for label, (time, value) in traces.items():
        axes.plot(time, value, color=colours[label], label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Wake at slow (ss, 1.08 V, -40 C): valid {wake_ns:.1f} ns after release")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, png)


def plot_hamming(pyplot, spec, png):
    runs = uniqueness_runs(spec)
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    for name, (counts, mean, pairs) in runs:
        axes.step(range(RESPONSE_BITS + 1), counts, where="mid",
                  label=f"{name.replace('_', ' ')}: {pairs} pairs, mean {mean:.1f}%")
    axes.set_xlim(0, RESPONSE_BITS)
    axes.set_xlabel(f"Hamming distance (bits of {RESPONSE_BITS})")
    axes.set_ylabel("pairs of model chips")
    axes.set_title("Uniqueness, model at tt")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, png)


PLOTS = [
    ("datasheet_injector.png", plot_injector),
    ("datasheet_arbiter.png", plot_arbiter),
    ("datasheet_wake.png", plot_wake),
    ("datasheet_hamming.png", plot_hamming),
]


def draw(pyplot, spec, out):
    """Draws every plot it can and returns the names of those that failed."""
    # A plot that fails leaves no file, so that no figure in doc/ outlives the run it came from.
    failed = []
    for name, plot in PLOTS:
        png = os.path.join(out, name)
        try:
            plot(pyplot, spec, png)
        except MeasureError as error:
            if os.path.exists(png):
                os.remove(png)
            print(f"{png} not drawn: {error}", file=sys.stderr)
            failed.append(name)
        finally:
            pyplot.close("all")
    return failed


def run():
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots from a sign-off run's spec folder.")
    parser.add_argument("spec", nargs="?", default="build/signoff/kazrace/spec")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    if not os.path.isdir(arguments.spec):
        sys.exit(f"no spec folder {arguments.spec}")
    try:
        import matplotlib
    except ImportError:
        sys.exit(f"matplotlib is not installed for {sys.executable}")
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    failed = draw(pyplot, arguments.spec, arguments.out)
    if failed:
        sys.exit(f"{len(failed)} of {len(PLOTS)} plots failed: " + ", ".join(failed))


if __name__ == "__main__":
    run()
