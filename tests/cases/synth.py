import os
import subprocess
import sys
import tempfile

from measure.waves import MeasureError, Wave


def edges(start_level, changes, vdd, ramp=20e-12):
    """Points of a logic wave: changes is a list of (time, new level), each a ramp centred on time."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for when, new in sorted(changes):
        if new == level:
            continue
        points.append((when - ramp / 2, level * vdd))
        points.append((when + ramp / 2, new * vdd))
        level = new
    return points


def sample(points, grid):
    values = []
    for when in grid:
        if when <= points[0][0]:
            values.append(points[0][1])
            continue
        if when >= points[-1][0]:
            values.append(points[-1][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= when <= t1:
                values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0))
                break
    return values


def waves(named_points, stop, step=2e-12):
    count = int(round(stop / step)) + 1
    grid = [index * step for index in range(count)]
    return {name: Wave(grid, sample(points, grid), name) for name, points in named_points.items()}


def write_wrdata(path, wave_map):
    names = list(wave_map)
    grid = wave_map[names[0]].time
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index, when in enumerate(grid):
            handle.write(" ".join(f"{value:.10e}" for value in
                                  [when] + [wave_map[name].value[index] for name in names]) + "\n")


def write_races(folder, record, lines, races):
    """A bench's race record, its header and other lines first, and one waveform file a race."""
    stem = os.path.splitext(record)[0]
    with open(os.path.join(folder, record), "w") as handle:
        handle.write("\n".join(lines) + "\n")
        for key, data in races:
            write_wrdata(os.path.join(folder, f"{stem}_{key}.txt"), data)
            handle.write(f"race {key} {stem}_{key}.txt\n")


def run_post(module, folder, vdd, seed=None):
    """Run a bench's measurement as the sign-off command does, in the run folder given."""
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=vdd)
    environment.pop("SIGNOFF_SEED", None)
    if seed is not None:
        environment["SIGNOFF_SEED"] = seed
    return subprocess.run([sys.executable, "-m", module], env=environment, capture_output=True, text=True)


def assert_records_fail(case, reader, texts):
    """Each text, written as a race record, must make the reader fail."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "record.txt")
        for text in texts:
            with open(path, "w") as handle:
                handle.write(text)
            with case.subTest(text=text), case.assertRaises(MeasureError):
                reader(path)
