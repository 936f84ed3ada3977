import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SETTLE_TOLERANCE = 0.01
MIN_INTERVALS = 6
STOP_FACTOR = 2.0
HALF = 0.5
FULL_SWING = 0.9
PARTIAL_LEVEL = 0.1
LOW_MARGIN = 0.05
EDGE_LOW = 0.2
EDGE_HIGH = 0.8
CODE0_SHARE = 0.05
CODE0_MIN_CYCLES = 2
FUNCTION_WINDOW = 20e-6
REFERENCE_SUPPLY = 0.350
SUPPLY_FILE = re.compile(r"wave_v(\d+(?:\.\d+)?)\.txt")
ASSIGNMENT = re.compile(r"\s*([\w.]+)\s*=\s*(\S+)\s*")


class MeasureError(Exception):
    pass


class Wave:
    def __init__(self, source, columns):
        self.source = source
        self.columns = columns

    def __getitem__(self, name):
        if name not in self.columns:
            present = " ".join(self.columns)
            raise MeasureError(f"{self.source}: no column '{name}' (columns: {present})")
        return self.columns[name]

    @property
    def time(self):
        return self["time"]

    @property
    def start(self):
        return self.time[0]

    @property
    def end(self):
        return self.time[-1]

    def since(self, t0, t1=None):
        # both ends of the window are interpolated, because a quiet stretch can hold no sample
        time = self.time
        t1 = time[-1] if t1 is None else min(t1, time[-1])
        inside = (time > t0) & (time < t1)
        if t1 <= t0:
            raise MeasureError(f"{self.source}: no data from t0 = {t0:g} s on")
        points = np.concatenate(([t0], time[inside], [t1]))
        return Wave(self.source, {name: (points if name == "time" else np.interp(points, time, values))
                                  for name, values in self.columns.items()})


@dataclass
class Pulse:
    rise: float
    fall: float | None
    top: float


@dataclass
class SpikeCheck:
    errors: int
    good: int
    tops: list
    low: float | None


# reading files

def read_wave(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0][1]
    rows = lines[1:]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in the header")
    if "time" not in names:
        raise MeasureError(f"{path}: no column 'time' in the header '{' '.join(names)}'")
    if not rows:
        raise MeasureError(f"{path}: header but no data")

    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: garbled line, {len(fields)} fields for {len(names)} columns")
    try:
        values = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        bad = next((row for row in rows if not all(is_number(field) for field in row[1])), None)
        where = f"{path}:{bad[0]}: garbled line '{' '.join(bad[1])}'" if bad else f"{path}: garbled data"
        raise MeasureError(f"{where}, not a number") from None

    finite = np.isfinite(values)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise MeasureError(f"{path}:{rows[row][0]}: {names[column]} is {rows[row][1][column]}")
    if np.any(np.diff(values[:, names.index("time")]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return Wave(str(path), {name: values[:, index] for index, name in enumerate(names)})


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_assignments(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    entries = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = ASSIGNMENT.fullmatch(line)
        if not match or not is_number(match[2]) or not math.isfinite(float(match[2])):
            raise MeasureError(f"{path}:{number}: garbled line '{line.strip()}', expected 'name = number'")
        entries[match[1]] = float(match[2])
    if not entries:
        raise MeasureError(f"{path}: empty file")
    return entries


def read_window(directory, key="t0"):
    path = Path(directory) / "window.txt"
    entries = read_assignments(path)
    if key not in entries:
        raise MeasureError(f"{path}: no line '{key} = seconds'")
    return entries[key]


def load_run(path, t0, length=None):
    wave = read_wave(path)
    if t0 >= wave.end:
        raise MeasureError(f"{path}: t0 = {t0:g} s is past the end of the data ({wave.end:g} s)")
    if length is not None and t0 + length > wave.end:
        raise MeasureError(f"{path}: the data ends at {wave.end:g} s, before the window of {length:g} s from t0 = {t0:g} s")
    window = wave.since(t0, None if length is None else t0 + length)
    check_settled(window)
    return window


# settle check

def check_settled(wave):
    # membrane edges couple into the pin through the mirror gates, so a spiking run is judged on
    # the mean pin current of each membrane cycle and an idle run on its samples
    time, iref = wave.time, wave["iref"]
    cycles = cycle_times(wave)
    if len(cycles) >= 3:
        starts, stops = cycles[:-1], cycles[1:]
        levels = np.array([integrate(time, iref, start, stop) / (stop - start)
                           for start, stop in zip(starts, stops)])
    else:
        starts, levels = time, iref
    final = levels[-1]
    if final <= 0:
        raise MeasureError(f"{wave.source}: iref ends at {final:.4g} A, but it must be a positive current into the pin")
    deviation = np.abs(levels / final - 1)
    worst = int(np.argmax(deviation))
    if deviation[worst] > SETTLE_TOLERANCE:
        raise MeasureError(
            f"{wave.source}: iref not settled in the window, worst deviation {deviation[worst] * 100:.3g} % "
            f"at {starts[worst] * 1e6:.4g} us from its final {final * 1e9:.4g} nA (limit 1 %)")


# crossings

def crossings(time, signal, level, rising):
    offset = signal - level
    above = offset >= 0
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def pulse_spans(time, signal, level):
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    falls = falls[falls > rises[0]] if rises.size else falls[:0]
    return [(rise, falls[index] if index < falls.size else None) for index, rise in enumerate(rises)]


def peak(time, signal, start, stop):
    first = np.searchsorted(time, start, "left")
    last = np.searchsorted(time, stop, "right") if stop is not None else time.size
    return signal[first:last].max()


# cycles, intervals and rates

def cycle_times(wave):
    return crossings(wave.time, wave["out"], wave["vddn"] / 2, rising=True)


def intervals(wave, cycles):
    count = max(len(cycles) - 1, 0)
    if count < MIN_INTERVALS:
        raise MeasureError(f"{wave.source}: {count} membrane intervals in the window, at least {MIN_INTERVALS} needed")
    spans = np.diff(cycles)
    check_steady(wave, cycles, spans)
    return spans


def check_steady(wave, cycles, spans):
    # a neuron that stops inside the window must not pass on the rate of its earlier cycles
    limit = STOP_FACTOR * spans.max()
    before = cycles[0] - wave.start
    after = wave.end - cycles[-1]
    if before > limit or after > limit:
        raise MeasureError(
            f"{wave.source}: spiking not steady over the window, {before * 1e6:.4g} us before the first cycle "
            f"and {after * 1e6:.4g} us after the last, longest interval {spans.max() * 1e6:.4g} us")


def rate(cycles):
    return (len(cycles) - 1) / (cycles[-1] - cycles[0])


def irregularity(spans):
    return (spans.max() - spans.min()) / spans.mean() * 100


def overhead(wave, cycles):
    falls = crossings(wave.time, wave["out"], wave["vddn"] / 2, rising=False)
    ends = falls[np.searchsorted(falls, cycles[:-1])]
    return np.mean(ends - cycles[:-1])


# spike pulses

def spike_ratio(wave):
    vddl = wave["vddl"]
    if np.any(vddl <= 0):
        raise MeasureError(f"{wave.source}: vddl is not positive in the window")
    return wave["spike"] / vddl


def pulses(wave, level):
    ratio = spike_ratio(wave)
    return [Pulse(rise, fall, peak(wave.time, ratio, rise, fall))
            for rise, fall in pulse_spans(wave.time, ratio, level)]


def partial_times(wave, half_pulses):
    shallow = [pulse.rise for pulse in pulses(wave, PARTIAL_LEVEL) if pulse.top < HALF]
    low_tops = [pulse.rise for pulse in half_pulses if pulse.top < FULL_SWING]
    return np.array(sorted(shallow + low_tops))


def per_cycle(cycles, times):
    complete = max(len(cycles) - 1, 0)
    index = np.searchsorted(cycles, times, "left") - 1
    index = index[(index >= 0) & (index < complete)]
    return np.bincount(index, minlength=complete)


def low_level(wave):
    time = wave.time
    ratio = spike_ratio(wave)
    rises = crossings(time, ratio, HALF, rising=True)
    falls = crossings(time, ratio, HALF, rising=False)

    # only stretches between two pulses count, because one cut by the window ends in an edge
    starts = falls[falls < rises[-1]] if rises.size else falls[:0]
    stops = np.array([rises[rises > start][0] for start in starts])
    if not rises.size and not falls.size:
        starts, stops = time[:1], time[-1:]

    # both ends trimmed, so that neither edge of a pulse counts as low
    highest = None
    for start, stop in zip(starts, stops):
        margin = LOW_MARGIN * (stop - start)
        first, last = start + margin, stop - margin
        # the trimmed ends are interpolated, because a quiet stretch can hold no sample at all
        inside = np.concatenate((ratio[(time >= first) & (time <= last)], np.interp([first, last], time, ratio)))
        highest = inside.max() if highest is None else max(highest, inside.max())
    return highest


def check_spikes(wave, cycles):
    half_pulses = pulses(wave, HALF)
    full = np.array([pulse.rise for pulse in half_pulses if pulse.top >= FULL_SWING])
    partial = partial_times(wave, half_pulses)
    tops = [pulse.top for pulse in half_pulses if pulse.fall is not None]

    if not len(cycles):
        return SpikeCheck(full.size + partial.size, 0, tops, low_level(wave))
    full_count = per_cycle(cycles, full)
    partial_count = per_cycle(cycles, partial)

    # a partial pulse in place of the full one is one error, not a missing and a partial pulse
    missing = (full_count == 0) & (partial_count == 0)
    errors = int(np.sum(np.maximum(full_count - 1, 0) + partial_count + missing))
    good = int(np.sum((full_count == 1) & (partial_count == 0)))
    return SpikeCheck(errors, good, tops, low_level(wave))


def last_before(times, limit):
    earlier = times[times <= limit]
    return earlier[-1] if earlier.size else None


def first_after(times, limit):
    later = times[times >= limit]
    return later[0] if later.size else None


def edges(wave):
    time = wave.time
    ratio = spike_ratio(wave)
    up_low = crossings(time, ratio, EDGE_LOW, rising=True)
    up_high = crossings(time, ratio, EDGE_HIGH, rising=True)
    down_high = crossings(time, ratio, EDGE_HIGH, rising=False)
    down_low = crossings(time, ratio, EDGE_LOW, rising=False)

    rises, falls = [], []
    for pulse in pulses(wave, HALF):
        if pulse.fall is None or pulse.top < FULL_SWING:
            continue
        points = (last_before(up_low, pulse.rise), first_after(up_high, pulse.rise),
                  last_before(down_high, pulse.fall), first_after(down_low, pulse.fall))
        if None in points:
            continue
        rises.append(points[1] - points[0])
        falls.append(points[3] - points[2])
    if not rises:
        raise MeasureError(f"{wave.source}: no full-swing spike pulse with both edges in the window")
    return np.mean(rises), np.mean(falls)


# energy and power

def integrate(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2


def energy_per_spike(wave, cycles, spans):
    energy = integrate(wave.time, wave["vddn"] * wave["ivddn"], cycles[0], cycles[-1])
    if energy <= 0:
        raise MeasureError(f"{wave.source}: vddn delivers {energy:.4g} J over the cycles, check the sign of ivddn")
    return energy / spans.size


def mean_power(wave, supply, current):
    energy = integrate(wave.time, wave[supply] * wave[current], wave.start, wave.end)
    power = energy / (wave.end - wave.start)
    if power < 0:
        raise MeasureError(f"{wave.source}: {supply} power is {power:.4g} W, check the sign of {current}")
    return power


def powers(wave):
    vddn = mean_power(wave, "vddn", "ivddn")
    vddl = mean_power(wave, "vddl", "ivddl")
    return {"p_total_nw": (vddn + vddl) * 1e9, "p_vddn_nw": vddn * 1e9, "p_vddl_nw": vddl * 1e9}


# start-up

def first_spike(wave):
    time, spike, vddl = wave.time, wave["spike"], wave["vddl"]
    final = vddl[-1]
    if final <= 0:
        raise MeasureError(f"{wave.source}: vddl ends at {final:.4g} V")
    for rise, fall in pulse_spans(time, spike, vddl / 2):
        if fall is None or np.interp(rise, time, vddl) < FULL_SWING * final:
            continue
        if peak(time, spike, rise, fall) >= FULL_SWING * final:
            return rise
    raise MeasureError(f"{wave.source}: no full-swing spike pulse once vddl is up")


# benches

def code0_rate(wave, cycles, rate1):
    window = wave.end - wave.start
    expected = CODE0_SHARE * rate1 * window
    if expected < CODE0_MIN_CYCLES:
        raise MeasureError(
            f"{wave.source}: code-0 window of {window * 1e6:.4g} us is too short, 5 % of the code-1 rate "
            f"gives {expected:.3g} cycles in it and at least {CODE0_MIN_CYCLES} are needed")
    return len(cycles) / window


def measure_function(directory):
    # the row counts good cycles in a fixed window, so a slow neuron reads low rather than failing
    wave = load_run(directory / "wave.txt", read_window(directory), FUNCTION_WINDOW)
    cycles = cycle_times(wave)
    spikes = check_spikes(wave, cycles)
    figures = {"good_spikes": spikes.good, "cycles": max(len(cycles) - 1, 0)}
    if len(cycles) > MIN_INTERVALS:
        spans = intervals(wave, cycles)
        figures.update({"rate_khz": rate(cycles) / 1e3, "irregularity_pct": irregularity(spans)})
    return figures


def measure_codes(directory):
    rates, irregular, tops, lows = {}, [], [], []
    errors = 0
    for code in range(16):
        wave = load_run(directory / f"wave_c{code}.txt", read_window(directory, f"t0_c{code}"))
        cycles = cycle_times(wave)
        spikes = check_spikes(wave, cycles)
        errors += spikes.errors
        tops += spikes.tops
        if spikes.low is not None:
            lows.append(spikes.low)
        if code == 0:
            idle, idle_cycles = wave, cycles
            continue
        spans = intervals(wave, cycles)
        rates[code] = rate(cycles)
        irregular.append(irregularity(spans))
        if code == 15:
            overhead15 = overhead(wave, cycles)

    if not tops:
        raise MeasureError(f"{directory}: no finished spike pulse at any code")
    if not lows:
        raise MeasureError(f"{directory}: no low level between spike pulses at any code")
    steps = [(rates[code + 1] / rates[code] - 1) * 100 for code in range(1, 15)]
    figures = {
        "irregularity_pct": max(irregular),
        "pulse_errors": errors,
        "pulse_high_min_pct": min(tops) * 100,
        "pulse_low_max_pct": max(lows) * 100,
        "rate15_mhz": rates[15] / 1e6,
        "min_step_pct": min(steps),
        "span": rates[15] / rates[1],
        "rate0_pct": code0_rate(idle, idle_cycles, rates[1]) / rates[1] * 100,
        "overhead15_ns": overhead15 * 1e9,
    }
    figures.update({f"rate_c{code}_khz": rates[code] / 1e3 for code in range(1, 16)})
    return figures


def measure_span(directory):
    rates, errors = {}, 0
    for code in (1, 15):
        wave = load_run(directory / f"wave_c{code}.txt", read_window(directory, f"t0_c{code}"))
        cycles = cycle_times(wave)
        intervals(wave, cycles)
        errors += check_spikes(wave, cycles).errors
        rates[code] = rate(cycles)
    return {"rate1_khz": rates[1] / 1e3, "rate15_mhz": rates[15] / 1e6, "span": rates[15] / rates[1],
            "pulse_errors": errors}


def measure_active(directory):
    wave = load_run(directory / "wave.txt", read_window(directory))
    cycles = cycle_times(wave)
    spans = intervals(wave, cycles)
    rise, fall = edges(wave)
    figures = {"e_spike_fj": energy_per_spike(wave, cycles, spans) * 1e15}
    figures.update(powers(wave))
    figures.update({"rate_mhz": rate(cycles) / 1e6, "edge_rise_ns": rise * 1e9, "edge_fall_ns": fall * 1e9})
    return figures


def measure_idle(directory):
    wave = load_run(directory / "wave.txt", read_window(directory))
    figures = powers(wave)
    figures["cycles"] = len(cycle_times(wave))
    return figures


def measure_mismatch(directory):
    wave = load_run(directory / "wave.txt", read_window(directory))
    cycles = cycle_times(wave)
    intervals(wave, cycles)
    return {"rate8_khz": rate(cycles) / 1e3}


def measure_supply(directory):
    points = {}
    for path in sorted(directory.glob("wave_v*.txt")):
        match = SUPPLY_FILE.fullmatch(path.name)
        if not match:
            raise MeasureError(f"{path}: no supply voltage in the file name (expected e.g. wave_v0.300.txt)")
        supply = float(match[1])
        if supply in points:
            raise MeasureError(f"{path}: supply {match[1]} V appears twice")
        wave = load_run(path, read_window(directory, f"t0_v{match[1]}"))
        cycles = cycle_times(wave)
        intervals(wave, cycles)
        points[supply] = (match[1], rate(cycles))

    reference = next((supply for supply in points if math.isclose(supply, REFERENCE_SUPPLY)), None)
    if reference is None:
        raise MeasureError(f"{directory}: no run at the reference supply of {REFERENCE_SUPPLY:.3f} V")
    if min(points) >= reference or max(points) <= reference:
        raise MeasureError(f"{directory}: supply runs must lie on both sides of {REFERENCE_SUPPLY:.3f} V")
    reference_rate = points[reference][1]
    deviations = [abs(rate_at / reference_rate - 1) * 100 for _, rate_at in points.values()]
    figures = {"rate8_dev_pct": max(deviations)}
    for supply in sorted(points):
        text, rate_at = points[supply]
        figures[f"rate_v{text.replace('.', 'p')}_khz"] = rate_at / 1e3
    return figures


def measure_startup(directory):
    return {"first_spike_us": first_spike(read_wave(directory / "wave.txt")) * 1e6}


BENCHES = {
    "function": measure_function,
    "codes": measure_codes,
    "span": measure_span,
    "active": measure_active,
    "idle": measure_idle,
    "mismatch": measure_mismatch,
    "supply": measure_supply,
    "startup": measure_startup,
}


# command line

def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m capspyk.measure {{{','.join(BENCHES)}}} DIR", file=sys.stderr)
        return 2
    bench = arguments[0]

    # the directory can be omitted when signoff runs this as a post command
    directory = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    try:
        if not directory or not Path(directory).is_dir():
            raise MeasureError(f"{directory or 'DIR'}: no such directory")
        figures = BENCHES[bench](Path(directory))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{directory}: {name} is {value}")
    except MeasureError as error:
        print(f"capspyk.measure {bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
