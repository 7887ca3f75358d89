import math
import os
import sys


class MeasureError(Exception):
    pass


# READING

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise MeasureError(f"{path}: first line is not a header of vector names")
        columns = [[] for _ in header]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable number")
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasureError(f"{path}:{number}: not a finite number")
            for column, value in zip(columns, values):
                column.append(value)
    time = columns[0]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time goes backwards")
    waves = {}
    for name, column in zip(header[1:], columns[1:]):
        wave = Wave(time, column, name)
        waves[name.lower()] = wave
        schematic = schematic_name(name.lower())
        if schematic != name.lower():
            waves.setdefault(schematic, wave)
    return waves


# INNER NETS OF THE DRAWN CORE
# The extracted core is flat, so a probe of v(xcore.xshadow.shadow_clock) comes back as
# v(xcore.xshadow_shadow_clock). Such a column is also filed under its schematic name.
CORE_INSTANCES = ("xinjector_top", "xinjector_bottom", "xarbiter", "xshadow")


def schematic_name(name):
    for instance in CORE_INSTANCES:
        marker = f"xcore.{instance}_"
        if marker in name:
            return name.replace(marker, f"xcore.{instance}.", 1)
    return name


class Wave:
    def __init__(self, time, value, name="wave"):
        if len(time) != len(value) or len(time) < 2:
            raise MeasureError(f"{name}: time and value lengths differ or are too short")
        self.time = list(time)
        self.value = list(value)
        self.name = name

    def __sub__(self, other):
        if self.time != other.time:
            raise MeasureError(f"{self.name} and {other.name} have different time points")
        return Wave(self.time, [a - b for a, b in zip(self.value, other.value)],
                    f"{self.name}-{other.name}")

    # POINT VALUES

    def at(self, when):
        time, value = self.time, self.value
        if when < time[0] or when > time[-1]:
            raise MeasureError(f"{self.name}: {when:g} s lies outside the run")
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= when:
                low = middle
            else:
                high = middle
        span = time[high] - time[low]
        if span <= 0:
            return value[high]
        share = (when - time[low]) / span
        return value[low] + share * (value[high] - value[low])

    def level(self, when, vdd):
        """1 or 0 at a full logic level (within 10% of a rail), else None."""
        value = self.at(when)
        if value >= 0.9 * vdd:
            return 1
        if value <= 0.1 * vdd:
            return 0
        return None

    # CROSSINGS

    def crossings(self, threshold, edge="either", start=None, stop=None):
        found = []
        time, value = self.time, self.value
        for index in range(1, len(time)):
            before, after = value[index - 1] - threshold, value[index] - threshold
            if start is not None and time[index] < start:
                continue
            if stop is not None and time[index - 1] > stop:
                break
            rising = before < 0 <= after
            falling = before > 0 >= after
            if not (rising or falling):
                continue
            if edge == "rise" and not rising:
                continue
            if edge == "fall" and not falling:
                continue
            share = before / (before - after)
            when = time[index - 1] + share * (time[index] - time[index - 1])
            if (start is None or when >= start) and (stop is None or when <= stop):
                found.append(when)
        return found

    def first_crossing(self, threshold, edge="either", start=None, stop=None):
        found = self.crossings(threshold, edge, start, stop)
        if not found:
            raise MeasureError(f"{self.name}: no {edge} crossing of {threshold:g} V "
                               f"between {start} and {stop}")
        return found[0]

    def settled(self, vdd, start, stop):
        """Time at which the wave last entered the full level it holds at stop."""
        final = self.level(stop, vdd)
        if final is None:
            raise MeasureError(f"{self.name}: not at a full level at {stop:g} s")
        band = 0.9 * vdd if final else 0.1 * vdd
        edge = "rise" if final else "fall"
        entries = self.crossings(band, edge, start, stop)
        return entries[-1] if entries else start


# REGENERATION

def regeneration_tau(difference, low, high, start, stop=None):
    """Time constant of exponential growth of |difference| from low to high volts."""
    if not 0 < low < high:
        raise MeasureError("regeneration levels must satisfy 0 < low < high")
    magnitude = Wave(difference.time, [abs(v) for v in difference.value], difference.name)
    begin = magnitude.first_crossing(low, "rise", start, stop)
    end = magnitude.first_crossing(high, "rise", begin, stop)
    if end <= begin:
        raise MeasureError(f"{difference.name}: no growth between {low} and {high} V")
    return (end - begin) / math.log(high / low)


def read_races(path, header, key, others=None):
    """Races of a bench's record as (key of the value, waveform file name), and its other lines.

    others maps a line's first word to a reader of its fields; their values are returned by word.
    Any reader, key included, raises ValueError on a line it cannot read.
    """
    others = others or {}
    if not os.path.isfile(path):
        raise MeasureError(f"no race record {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0] != header:
        raise MeasureError(f"{path}: first line is not the record's header")
    races, found = [], {word: [] for word in others}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if fields and fields[0] in others:
                found[fields[0]].append(others[fields[0]](fields))
                continue
            if len(fields) != 3 or fields[0] != "race":
                raise ValueError
            races.append((key(fields[1]), fields[2]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line")
    return races, found


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError
    return value


def final_rail(waves, needed):
    """The gated rail at the end of a run that wrote every wave a measurement needs."""
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError("waves missing: " + ", ".join(missing))
    rail_wave = waves["v(vgated)"]
    rail = rail_wave.at(rail_wave.time[-1])
    if rail <= 0:
        raise MeasureError("gated rail is down at the end of the run")
    return rail


def core_arrivals(waves, rail):
    """First rise of each core input through half the rail, top and bottom, in seconds."""
    return (waves["v(in_top)"].first_crossing(rail / 2, "rise"),
            waves["v(in_bottom)"].first_crossing(rail / 2, "rise"))


# REPORTING

def report(name, value):
    if value is None or isinstance(value, float) and (math.isnan(value) or math.isinf(value)):
        raise MeasureError(f"{name}: no value")
    print(f"{name} = {value:.6g}")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a run folder")
    return folder


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number")


def main(measure):
    """Run a bench's measurement and turn any failure into a non-zero exit."""
    try:
        measure()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
