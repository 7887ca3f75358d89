import os
import sys

from measure.waves import MeasureError, final_rail, main, read_races, read_wrdata, report, run_dir

NEEDED = ["v(vgated)", "v(launch)", "v(xchain.top1)", "v(xchain.bottom1)", "v(path_top)", "v(path_bottom)"]

# Stage 0 takes launch on both inputs, so the stage delay is taken over stages 1 to 15.
MEASURED_STAGES = 15


def challenge(text):
    value = int(text)
    if not 0 <= value < 1 << 16:
        raise ValueError
    return value


def read_record(path):
    """Races as (challenge, waveform file name)."""
    return read_races(path, "races at challenges", challenge)[0]


def single_edge(wave, threshold, edge):
    found = wave.crossings(threshold, edge)
    if len(found) != 1:
        raise MeasureError(f"{wave.name}: {len(found)} {edge} crossings of {threshold:.3g} V, expected one")
    return found[0]


def race(waves):
    """Path delay, skew at the path ends and stage delay of one race, in seconds."""
    rail = final_rail(waves, NEEDED)
    half = rail / 2

    # each stage inverts, so stage 0 answers the rising launch with a falling edge
    launch = single_edge(waves["v(launch)"], half, "rise")
    first_top = single_edge(waves["v(xchain.top1)"], half, "fall")
    first_bottom = single_edge(waves["v(xchain.bottom1)"], half, "fall")
    end_top = single_edge(waves["v(path_top)"], half, "rise")
    end_bottom = single_edge(waves["v(path_bottom)"], half, "rise")
    if min(first_top, first_bottom) <= launch or min(end_top, end_bottom) <= max(first_top, first_bottom):
        raise MeasureError("the edges do not arrive in the order of the stages")
    return {
        "path_delay": (end_top + end_bottom) / 2 - launch,
        "skew": end_bottom - end_top,
        "stage_delay": (end_top + end_bottom - first_top - first_bottom) / 2 / MEASURED_STAGES,
    }


def measure(races, nominal):
    """Figures of each race, as lists in the order of the races."""
    if len(races) < 3:
        raise MeasureError(f"{len(races)} races, at least 3 challenges are needed")
    if len({challenge for challenge, _ in races}) != len(races):
        raise MeasureError("a challenge raced twice")
    figures = {"path_delay_ns": [], "skew_ps": []}
    if nominal:
        figures["stage_delay_ps"] = []
    for challenge, waves in races:
        result = race(waves)
        figures["path_delay_ns"].append(result["path_delay"] * 1e9)
        figures["skew_ps"].append(result["skew"] * 1e12)
        if nominal:
            figures["stage_delay_ps"].append(result["stage_delay"] * 1e12)
        print(f"challenge {challenge:#06x}: path delay {result['path_delay'] * 1e9:.4f} ns, skew "
              f"{result['skew'] * 1e12:+.3f} ps, stage delay {result['stage_delay'] * 1e12:.2f} ps", file=sys.stderr)
    return figures


def run():
    folder = run_dir()
    if "SIGNOFF_SEED" not in os.environ:
        raise MeasureError("SIGNOFF_SEED is not set, so a nominal run can't be told from a mismatch sample")
    nominal = os.environ["SIGNOFF_SEED"] == ""
    races = [(challenge, read_wrdata(os.path.join(folder, name)))
             for challenge, name in read_record(os.path.join(folder, "chain.txt"))]
    for name, values in measure(races, nominal).items():
        for value in values:
            report(name, value)


if __name__ == "__main__":
    main(run)
