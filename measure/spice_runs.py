import math
import os
import re
import statistics
import subprocess
import tomllib

from measure.waves import MeasureError, final_rail, finite, read_races, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "kazrace.limits.toml")

SETTINGS = ("straight", "crossed")
SIDES = ("top", "bottom")
EDGES = ("fall", "rise")
KINDS = ("launch", "fall", "rise", "end")
STAGES = 16

# Every stage inverts, so the other side of an edge is the opposite edge.
OTHER = {"fall": "rise", "rise": "fall"}

# Stages timed in the mismatch chain, between its driving stage 0 and its load stage 25.
MISMATCH_STAGES = 24

# A spread below this, in ps, is no mismatch at all.
LEAST_SIGMA = 1e-3

# Parallel ngspice runs of one bench, each on one thread.
PARALLEL_RUNS = 2


# MODEL HEADERS

SECTION = re.compile(r"^(\.lib\s+\S+\s+)(mos|res|cap|hbt|dio)_([a-z]+)(_mismatch)?\s*$")
MISMATCH_SECTIONS = ("mos", "res", "cap", "hbt")


def read_header():
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not os.path.isfile(path):
        raise MeasureError("SIGNOFF_HEADER is not set to a model header")
    with open(path) as handle:
        text = handle.read()
    if not any((match := SECTION.match(line)) and match[2] == "mos" for line in text.splitlines()):
        raise MeasureError(f"{path}: no MOS section in the model header")
    return text


def nominal_header(text):
    """The header on the corner's nominal models: no mismatch sections and no seed."""
    lines = []
    for line in text.splitlines():
        if line.startswith(".option"):
            words = [word for word in line.split()[1:] if not word.startswith("seed=")]
            if not words:
                continue
            line = ".option " + " ".join(words)
        match = SECTION.match(line)
        if match:
            line = f"{match[1]}{match[2]}_{match[3]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def mismatch_header(text, seed):
    """A nominal header turned into one mismatch sample with a fixed seed."""
    lines = []
    for line in nominal_header(text).splitlines():
        match = SECTION.match(line)
        if match and match[2] in MISMATCH_SECTIONS:
            line = f"{match[1]}{match[2]}_{match[3]}_mismatch"
        lines.append(line)
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def corner_header(text, corner):
    """A nominal header moved to another corner: model sections, temperature and supply."""
    sections = {"mos": corner["process"], "dio": corner["process"], "res": corner.get("res", "typ"),
                "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ")}
    lines, found = [], set()
    for line in nominal_header(text).splitlines():
        match = SECTION.match(line)
        if match:
            line = f"{match[1]}{match[2]}_{sections[match[2]]}"
            found.add(match[2])
        elif line.startswith(".temp "):
            line = f".temp {corner['temp']}"
            found.add("temp")
        elif line.startswith(".param vdd="):
            line = f".param vdd={corner['vdd']}"
            found.add("vdd")
        lines.append(line)
    missing = {"mos", "temp", "vdd"} - found
    if missing:
        raise MeasureError("the model header has no " + ", ".join(sorted(missing)) + " line to move")
    return "\n".join(lines) + "\n"


def read_corners(path=LIMITS):
    """The specification's corners by name, each with process, vdd, temp and section names."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}")
    corners = {}
    for corner in table.get("corner", []):
        try:
            corners[corner["name"]] = {"process": str(corner["process"]), "vdd": float(corner["vdd"]),
                                       "temp": float(corner["temp"]), "res": corner.get("res", "typ"),
                                       "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ")}
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: a corner lacks its process, vdd or temp")
    missing = {"tt", "slow", "fast"} - set(corners)
    if missing:
        raise MeasureError(f"{path}: no corner " + ", ".join(sorted(missing)))
    return corners


# DECKS

def netlist():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.isfile(path):
        raise MeasureError("SIGNOFF_NETLIST is not set to the cells' netlist")
    return path


def compose(deck, header, folder, name=None):
    """Write a bench deck into the run folder with the model header and the cells' netlist included."""
    source = os.path.join(ROOT, "benches", deck)
    with open(source) as handle:
        lines = handle.read().splitlines()
    stem = name or os.path.splitext(deck)[0]
    header_path = os.path.join(folder, f"{stem}_header.spice")
    with open(header_path, "w") as handle:
        handle.write(header)
    path = os.path.join(folder, f"{stem}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header_path}", f".include {netlist()}"] + lines[1:]) + "\n")
    return path


FAILURE = re.compile(r"^\s*error\b|aborted|timestep too small|simulation interrupted", re.IGNORECASE | re.MULTILINE)


def run_decks(paths):
    """Run ngspice on each deck in its own folder, two at a time; any failed run fails the bench."""
    pending = list(paths)
    running = []
    failures = []
    while pending or running:
        while pending and len(running) < PARALLEL_RUNS:
            path = pending.pop(0)
            folder = os.path.dirname(path)
            log = open(os.path.splitext(path)[0] + ".log", "w")
            process = subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            running.append((path, process, log))
        path, process, log = running.pop(0)
        code = process.wait()
        log.close()
        with open(log.name) as handle:
            text = handle.read()
        problem = FAILURE.search(text)
        if code != 0 or problem:
            failures.append(f"{os.path.basename(path)}: ngspice exit {code}"
                            + (f", '{problem.group(0).strip()}'" if problem else ""))
    if failures:
        raise MeasureError("; ".join(failures))


# CROSSINGS

def edge_times(waves, name, rail):
    """The one rising and one falling crossing of half the rail on a node, as {'rise': t, 'fall': t}."""
    wave = waves[f"v({name})"]
    rises = wave.crossings(rail / 2, "rise")
    falls = wave.crossings(rail / 2, "fall")
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"{name}: {len(rises)} rising and {len(falls)} falling crossings, expected one each")
    return {"rise": rises[0], "fall": falls[0]}


def positive(delay, what):
    if not delay > 0:
        raise MeasureError(f"{what}: output crossed {-delay * 1e12:.2f} ps before its input, out of stage order")
    return delay


def source(setting, side, top, bottom):
    """The input that feeds a side's output in a setting."""
    if setting == "straight":
        return top if side == "top" else bottom
    return bottom if side == "top" else top


def read_levels(folder, record):
    """Waves of a stage run by challenge level, 0 (straight) and 1 (crossed)."""
    def level(text):
        value = int(text)
        if value not in (0, 1):
            raise ValueError
        return value
    races = read_races(os.path.join(folder, record), "stage runs at challenge levels", level)[0]
    if sorted(key for key, _ in races) != [0, 1]:
        raise MeasureError(f"{record}: the runs are not one straight and one crossed")
    return {key: read_wrdata(os.path.join(folder, name)) for key, name in races}


# ONE-STAGE CORNER RUN

STAGE_NODES = ["launch", "in_top", "in_bottom", "out_top", "out_bottom", "launch_end", "end_in_top",
               "end_in_bottom", "end_top", "end_bottom"]
SKEWED = ("plus", "minus")
SKEWED_NODES = [f"{block}_{node}" for block in SKEWED for node in ("in_top", "in_bottom", "out_top", "out_bottom")]

# A skewed stage must see at least this input skew for its pull to be read.
LEAST_SKEW = 2e-12


def stage_delays(levels):
    """Nominal delays in ps as {(kind, setting, side): ps}, pulls as {(edge, setting): share}, and the
    inner stage's output slope in V/ps."""
    delays, pulls, slopes = {}, {}, []
    for level, waves in levels.items():
        setting = SETTINGS[level]
        rail = final_rail(waves, ["v(vgated)"] + [f"v({name})" for name in STAGE_NODES + SKEWED_NODES])
        times = {name: edge_times(waves, name, rail) for name in STAGE_NODES + SKEWED_NODES}
        if times["launch"]["rise"] >= times["launch"]["fall"]:
            raise MeasureError("launch fell before it rose")
        for side in SIDES:
            into = source(setting, side, "in_top", "in_bottom")
            out = f"out_{side}"
            end_into = source(setting, side, "end_in_top", "end_in_bottom")
            where = f"{setting} {side}"
            delays[("launch", setting, side)] = positive(
                times[f"in_{side}"]["fall"] - times["launch"]["rise"], f"driving stage, {where}")
            for edge in EDGES:
                delays[(edge, setting, side)] = positive(
                    times[out][edge] - times[into][OTHER[edge]], f"inner stage, {where}, {edge}")
            delays[("end", setting, side)] = positive(
                times[f"end_{side}"]["rise"] - times[end_into]["fall"], f"path-end stage, {where}")
            for edge in EDGES:
                slopes.append(edge_slope(waves[f"v({out})"], rail, times[out][edge]))
        for edge in EDGES:
            pulls[(edge, setting)] = statistics.mean(
                pull(times, block, setting, edge, delays[(edge, setting, "top")], delays[(edge, setting, "bottom")])
                for block in SKEWED)
    return {"nominal": {key: value * 1e12 for key, value in delays.items()}, "pull": pulls,
            "slope": statistics.mean(slopes) * 1e-12}


def pull(times, block, setting, edge, top, bottom):
    """Share of its input skew by which each output of a skewed stage moves toward the other output's edge.

    top and bottom are the same stage's delays with its inputs together."""
    into = OTHER[edge]
    feed_top = times[source(setting, "top", f"{block}_in_top", f"{block}_in_bottom")][into]
    feed_bottom = times[source(setting, "bottom", f"{block}_in_top", f"{block}_in_bottom")][into]
    skew = feed_bottom - feed_top
    if abs(skew) < LEAST_SKEW:
        raise MeasureError(f"{block} stage, {setting}, {edge}: input skew {skew * 1e12:.2f} ps is too small to read a pull")
    where = f"{block} stage, {setting}, {edge}"
    moved_top = positive(times[f"{block}_out_top"][edge] - feed_top, where) - top
    moved_bottom = positive(times[f"{block}_out_bottom"][edge] - feed_bottom, where) - bottom
    return (moved_top - moved_bottom) / (2 * skew)


def edge_slope(wave, rail, when):
    """Slope magnitude of an edge between 40% and 60% of the rail around its crossing, in V/s."""
    low = wave.crossings(0.4 * rail, "either", when - 200e-12, when + 200e-12)
    high = wave.crossings(0.6 * rail, "either", when - 200e-12, when + 200e-12)
    if len(low) != 1 or len(high) != 1 or low[0] == high[0]:
        raise MeasureError(f"{wave.name}: no clean edge around {when:g} s")
    return 0.2 * rail / abs(high[0] - low[0])


# ONE-STAGE MISMATCH CHAIN

def mismatch_samples(levels):
    """Delays in ps of every timed stage as {(edge, setting, side): [delay, ...]}."""
    samples = {(edge, setting, side): [] for edge in EDGES for setting in SETTINGS for side in SIDES}
    nodes = [f"{side}{index}" for side in SIDES for index in range(1, MISMATCH_STAGES + 2)]
    for level, waves in levels.items():
        setting = SETTINGS[level]
        rail = final_rail(waves, ["v(vgated)", "v(launch)"] + [f"v({name})" for name in nodes])
        times = {name: edge_times(waves, name, rail) for name in nodes + ["launch"]}
        for stage in range(1, MISMATCH_STAGES + 1):
            for side in SIDES:
                into = source(setting, side, f"top{stage}", f"bottom{stage}")
                out = f"{side}{stage + 1}"
                for edge in EDGES:
                    delay = positive(times[out][edge] - times[into][OTHER[edge]],
                                     f"stage {stage}, {setting} {side}, {edge}")
                    samples[(edge, setting, side)].append(delay * 1e12)
    return samples


def sigmas(samples):
    """Standard deviation in ps of each (edge, setting, side) over the timed stages."""
    result = {}
    for key, values in samples.items():
        if len(values) != MISMATCH_STAGES:
            raise MeasureError(f"{' '.join(key)}: {len(values)} stages timed, expected {MISMATCH_STAGES}")
        result[key] = statistics.stdev(values)
        if not result[key] > LEAST_SIGMA:
            raise MeasureError(f"{' '.join(key)}: no spread over the stages, so the run had no mismatch")
    return result


# NOISE ESTIMATE

def read_noise(path):
    """Trip point in V and integrated output noise in V rms of the noise stage."""
    if not os.path.isfile(path):
        raise MeasureError(f"no noise record {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                if len(fields) != 2 or fields[0] not in ("trip", "onoise") or fields[0] in values:
                    raise ValueError
                values[fields[0]] = finite(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line")
    if set(values) != {"trip", "onoise"} or not values["onoise"] > 0 or not values["trip"] > 0:
        raise MeasureError(f"{path}: trip point or output noise missing")
    return values["trip"], values["onoise"]


def race_jitter(noise_volts, slope_volts_per_ps):
    """Skew jitter in ps: each of the 32 stage outputs of a race adds its own timing noise."""
    if not noise_volts > 0 or not slope_volts_per_ps > 0:
        raise MeasureError("noise or slope is not positive")
    return noise_volts / slope_volts_per_ps * math.sqrt(2 * STAGES)


# CHARACTERISATION AT ONE CORNER

def characterise(folder, nominal, mismatch=None):
    """One-stage corner and noise runs on a nominal header, and the mismatch chain on a sample's header.

    Returns the decks to run; read_characterisation reads their results once they have run."""
    os.makedirs(folder, exist_ok=True)
    decks = [compose("stage.sp", nominal, folder), compose("stage_noise.sp", nominal, folder)]
    if mismatch is not None:
        decks.append(compose("stage_mismatch.sp", mismatch, folder))
    return decks


def read_characterisation(folder, mismatch=True):
    result = stage_delays(read_levels(folder, "stage.txt"))
    _, noise = read_noise(os.path.join(folder, "stage_noise.txt"))
    result["jitter"] = race_jitter(noise, result["slope"])
    if mismatch:
        result["sigma"] = sigmas(mismatch_samples(read_levels(folder, "stage_mismatch.txt")))
    return result


# WHOLE-PATH RUN

# Each race: launch rises 0.5 ns into its period and falls 2.5 ns later, after the slow corner's
# path ends have risen; the challenge changes 0.5 ns before the next launch, after the falling
# edge has left the path.
PERIOD = 6e-9
LAUNCH_AT = 0.5e-9
LAUNCH_HIGH = 2.5e-9
EDGE = 60e-12


def write_path_stimulus(path, challenges, vdd):
    if not challenges:
        raise MeasureError("no challenge to race")
    points = ["0 0"]
    for race in range(len(challenges)):
        rise = race * PERIOD + LAUNCH_AT
        fall = rise + LAUNCH_HIGH
        points.append(f"{rise:.4e} 0 {rise + EDGE:.4e} {vdd} {fall:.4e} {vdd} {fall + EDGE:.4e} 0")
    lines = ["vlaunch launch_source 0 pwl(" + " ".join(points) + ")", "rlaunch launch_source launch 200"]
    for bit in range(STAGES):
        levels = [vdd * ((challenge >> bit) & 1) for challenge in challenges]
        points = [f"0 {levels[0]}"]
        for race in range(1, len(challenges)):
            change = race * PERIOD - LAUNCH_AT
            points.append(f"{change:.4e} {levels[race - 1]} {change + EDGE:.4e} {levels[race]}")
        lines.append(f"vc{bit} c{bit}_source 0 pwl(" + " ".join(points) + ")")
        lines.append(f"rc{bit} c{bit}_source c{bit} 200")
    lines.append(f".tran 1p {len(challenges) * PERIOD:.4e} 0 5p")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def path_nodes(side):
    """Nodes of one side from the launch to the path end: position k is the input of stage k."""
    return ["launch"] + [f"xchain.{side}{stage}" for stage in range(1, STAGES)] + [f"path_{side}"]


def path_races(waves, challenges):
    """Arrival times in seconds of every race, as {'top': [t0..t16], 'bottom': [...]}, t0 the launch crossing."""
    names = {f"v({node})" for side in SIDES for node in path_nodes(side)}
    rail = final_rail(waves, ["v(vgated)"] + sorted(names))
    races = []
    for race, challenge in enumerate(challenges):
        start = race * PERIOD
        where = f"race {race} ({challenge:04x})"
        launch_rises = waves["v(launch)"].crossings(rail / 2, "rise", start, start + PERIOD)
        launch_falls = waves["v(launch)"].crossings(rail / 2, "fall", start, start + PERIOD)
        if len(launch_rises) != 1 or len(launch_falls) != 1:
            raise MeasureError(f"{where}: launch did not rise and fall once")
        window = (launch_rises[0], launch_falls[0])
        arrivals = {}
        for side in SIDES:
            times = [launch_rises[0]]
            for position, node in enumerate(path_nodes(side)[1:], start=1):
                # stage k answers the rising launch with a falling edge when k is even
                edge = "fall" if (position - 1) % 2 == 0 else "rise"
                wave = waves[f"v({node})"]
                found = wave.crossings(rail / 2, "either", *window)
                wanted = wave.crossings(rail / 2, edge, *window)
                if len(found) != 1 or len(wanted) != 1:
                    raise MeasureError(f"{where}: {node} crossed {len(found)} times while launch was high, "
                                       f"expected one {edge}")
                times.append(wanted[0])
            arrivals[side] = times
        for stage in range(STAGES):
            crossed = (challenge >> stage) & 1
            for side in SIDES:
                feeding = arrivals[SIDES[1 - SIDES.index(side)] if crossed else side][stage]
                positive(arrivals[side][stage + 1] - feeding, f"{where}, stage {stage} {side}")
        races.append(arrivals)
    return races


def path_delay(arrivals):
    """Launch crossing to the mean of the two path-end crossings, in ps."""
    return ((arrivals["top"][STAGES] + arrivals["bottom"][STAGES]) / 2 - arrivals["top"][0]) * 1e12


def path_skew(arrivals):
    """Bottom path end less top path end, in ps."""
    return (arrivals["bottom"][STAGES] - arrivals["top"][STAGES]) * 1e12


def stage_observations(arrivals, challenge):
    """Per stage: setting, output edge, input skew (bottom feed less top feed) and the two delays, all in ps."""
    found = []
    for stage in range(STAGES):
        crossed = (challenge >> stage) & 1
        feeds = {side: arrivals[SIDES[1 - SIDES.index(side)] if crossed else side][stage] for side in SIDES}
        found.append({"stage": stage, "setting": SETTINGS[crossed], "edge": EDGES[stage % 2 == 1],
                      "skew": (feeds["bottom"] - feeds["top"]) * 1e12,
                      "top": (arrivals["top"][stage + 1] - feeds["top"]) * 1e12,
                      "bottom": (arrivals["bottom"][stage + 1] - feeds["bottom"]) * 1e12})
    return found


def fitted_pulls(races):
    """Pull of each (edge, setting) from the fitting races [(challenge, arrivals)].

    A stage seen twice in one setting gives the change of its delay difference against the change of
    its input skew, and the pairs of all stages of a kind are pooled."""
    seen = {}
    for challenge, arrivals in races:
        for observation in stage_observations(arrivals, challenge):
            seen.setdefault((observation["stage"], observation["setting"]), []).append(observation)
    sums = {(edge, setting): [0.0, 0.0] for edge in EDGES for setting in SETTINGS}
    for observations in seen.values():
        for first_index, first in enumerate(observations):
            for second in observations[first_index + 1:]:
                skew_change = first["skew"] - second["skew"]
                difference_change = (first["bottom"] - first["top"]) - (second["bottom"] - second["top"])
                total = sums[(first["edge"], first["setting"])]
                total[0] += difference_change * skew_change
                total[1] += skew_change ** 2
    pulls = {}
    for key, (product, square) in sums.items():
        if square < (2 * LEAST_SKEW * 1e12) ** 2:
            raise MeasureError(f"the fitting races give no spread of input skew for {' '.join(key)} stages")
        pulls[key] = -product / (2 * square)
    return pulls


def fitted_delays(races, pulls):
    """Each stage's delay in each setting and side with the pull of its input skew taken out, the mean
    over the fitting races [(challenge, arrivals)], as {(position, setting, side): ps}."""
    collected = {}
    for challenge, arrivals in races:
        for observation in stage_observations(arrivals, challenge):
            share = pulls[(observation["edge"], observation["setting"])]
            key = (observation["stage"], observation["setting"])
            collected.setdefault(key + ("top",), []).append(observation["top"] - share * observation["skew"])
            collected.setdefault(key + ("bottom",), []).append(observation["bottom"] + share * observation["skew"])
    missing = [f"stage {position} {setting}" for position in range(STAGES) for setting in SETTINGS
               if (position, setting, "top") not in collected]
    if missing:
        raise MeasureError("the fitting races never set " + ", ".join(missing))
    return {key: statistics.mean(values) for key, values in collected.items()}
