import math
import os
import re
import sys
from collections import deque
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
CODE0_MIN_CYCLES = 4
PULSE_ALLOWANCE = 2e-6
FUNCTION_WINDOW = 20e-6
PARK_SPAN = 1e-3
PARK_LIMIT = 1e-3
BURST_FACTOR = 2.0
BURST_MIN_CYCLES = 8
SETTLE_SHARE = 0.1
RAMP_LOW = 0.2
RAMP_HIGH = 0.8
UNITS = 10
CHARGE_CODES = (1, 15)
TRIP_CODES = (1, 2, 3, 4)
TRIP_SLOPE_SPREAD = 2.0
CUTOFF_ALLOWANCE = 2e-6
CODE15_MIN_CYCLES = 5
RESTART_LEVEL = 0.8
RESTART_MIN_CYCLES = 4
EDGE_TOLERANCE = 20e-9
ORDER_RUNS = {"vddn_absent": ("vddl",), "vddl_first": ("vddl", "vddn"), "vddn_first": ("vddn", "vddl")}
ORDER_MIN_CYCLES = 5
ORDER_TAIL = 100e-6
ABSENT_LIMIT = 0.01
SUPPLY_SHARE = 0.05
WEIGHT_BITS = ("w0", "w1", "w2", "w3")
FAULTS_SHOWN = 10
REFERENCE_SUPPLY = 0.350
SUPPLY_FILE = re.compile(r"wave_v(\d+(?:\.\d+)?)\.txt")
ASSIGNMENT = re.compile(r"\s*([\w.]+)\s*=\s*(\S+)\s*")
CODE_EDGE = re.compile(r"(up|down)([1-9]\d*)")


class MeasureError(Exception):
    pass


class MeasureFault(MeasureError):
    def __init__(self, text, figures):
        super().__init__(text)
        self.figures = figures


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
class Fault:
    cycle: int | None
    time: float
    text: str

    def describe(self):
        where = f"{self.time * 1e6:.6g} us"
        if self.cycle is None:
            return f"pulse at {where} {self.text}"
        return f"cycle {self.cycle + 1} at {where} {self.text}"


@dataclass
class SpikeCheck:
    errors: int
    good: int
    tops: list
    low: float | None
    faults: list


# reading files

def read_wave(path, axis="time"):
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
    if axis not in names:
        raise MeasureError(f"{path}: no column '{axis}' in the header '{' '.join(names)}'")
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
    if axis == "time" and np.any(np.diff(values[:, names.index("time")]) < 0):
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
        if match[1] in entries:
            raise MeasureError(f"{path}:{number}: '{match[1]}' appears twice")
        entries[match[1]] = float(match[2])
    if not entries:
        raise MeasureError(f"{path}: empty file")
    return entries


def read_window(directory, key="t0"):
    return read_entry(Path(directory) / "window.txt", key, "seconds")


def read_entry(path, key, unit):
    entries = read_assignments(path)
    if key not in entries:
        raise MeasureError(f"{path}: no line '{key} = {unit}'")
    return entries[key]


def load_run(path, t0, length=None):
    return open_window(read_wave(path), t0, length)


def open_window(wave, t0, length=None):
    path = wave.source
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


# membrane ramp and charge a cycle

@dataclass
class Ramps:
    trips: np.ndarray
    levels: np.ndarray
    lows: np.ndarray
    slopes: np.ndarray
    starts: np.ndarray


def membrane_ramps(wave):
    time, mem = wave.time, wave["mem"]
    trips = crossings(time, wave["outb"], wave["vddn"] / 2, rising=False)
    if trips.size < 2:
        raise MeasureError(f"{wave.source}: {trips.size} falls of outb in the window, at least 2 needed for a ramp")
    levels = np.interp(trips, time, mem)

    # one ramp from the lowest mem after each trip up to the next trip
    lows, slopes, starts = [], [], []
    for start, stop, trip in zip(trips[:-1], trips[1:], levels[1:]):
        inside = (time > start) & (time < stop)
        points = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(points, time, mem)
        bottom = int(np.argmin(values))
        low = values[bottom]
        height = trip - low
        if height <= 0:
            raise MeasureError(f"{wave.source}: mem does not rise to its trip after {start * 1e6:.4g} us")
        marks = []
        for share in (RAMP_LOW, RAMP_HIGH):
            passes = crossings(points[bottom:], values[bottom:], low + share * height, rising=True)
            if not passes.size:
                raise MeasureError(f"{wave.source}: no ramp through {share:.0%} of the trip after {start * 1e6:.4g} us")
            marks.append(passes[-1])
        slope = (RAMP_HIGH - RAMP_LOW) * height / (marks[1] - marks[0])
        lows.append(low)
        slopes.append(slope)
        starts.append(marks[0] - RAMP_LOW * height / slope)
    return Ramps(trips, levels, np.array(lows), np.array(slopes), np.array(starts))


def ramp_terms(wave, cycles, code):
    time = wave.time
    ramps = membrane_ramps(wave)
    rises = crossings(time, spike_ratio(wave), HALF, rising=True)
    befores, afters = [], []
    for start, stop, begin in zip(ramps.trips[:-1], ramps.trips[1:], ramps.starts):
        spike = rises[(rises > start) & (rises < stop)]
        if not spike.size:
            raise MeasureError(
                f"{wave.source}: no spike pulse between the trips at {start * 1e6:.4g} and {stop * 1e6:.4g} us")
        befores.append(spike[0] - start)
        afters.append(begin - spike[0])

    trip, low, slope = np.mean(ramps.levels), np.mean(ramps.lows), np.mean(ramps.slopes)
    current = code / UNITS * integrate(time, wave["iref"], wave.start, wave.end) / (wave.end - wave.start)
    capacitance = current / slope
    charge = capacitance * (trip - low)
    ramp = charge / current
    period = 1 / rate(cycles)
    return {
        f"vtrip_c{code}_mv": trip * 1e3,
        f"vlow_c{code}_mv": low * 1e3,
        f"slope_c{code}_mv_us": slope * 1e-3,
        f"idac_c{code}_na": current * 1e9,
        f"cmem_c{code}_ff": capacitance * 1e15,
        f"q_c{code}_fc": charge * 1e15,
        f"ramp_c{code}_us": ramp * 1e6,
        f"overhead_c{code}_us": (period - ramp) * 1e6,
        f"overhead_before_c{code}_us": np.mean(befores) * 1e6,
        f"overhead_after_c{code}_us": np.mean(afters) * 1e6,
    }


def static_trip(points):
    # inverter 1 trips late by its delay times the ramp slope, so the trip against the slope is a
    # line whose value at zero slope is the static trip and whose gradient is the delay
    codes = sorted(points)
    if len(codes) < 2:
        raise MeasureError(f"the static trip needs the ramps of at least 2 codes, {len(codes)} given")
    slopes = np.array([points[code][0] for code in codes], dtype=float)
    trips = np.array([points[code][1] for code in codes], dtype=float)
    if not (np.all(np.isfinite(slopes)) and np.all(np.isfinite(trips))):
        raise MeasureError(f"slope or trip not a number at codes {codes}")
    if np.any(slopes <= 0):
        raise MeasureError(f"a ramp slope of codes {codes} is not positive")
    if slopes.max() < TRIP_SLOPE_SPREAD * slopes.min():
        raise MeasureError(
            f"ramp slopes of codes {codes} span only {slopes.max() / slopes.min():.3g} times, "
            f"at least {TRIP_SLOPE_SPREAD:g} needed to extrapolate to zero slope")
    offsets = slopes - slopes.mean()
    delay = np.sum(offsets * (trips - trips.mean())) / np.sum(offsets ** 2)
    return trips.mean() - delay * slopes.mean(), delay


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


def judge_cycles(cycles, spans, full, partial, start, end, busy_at_start, busy_at_end):
    full, partial = np.asarray(full, dtype=float), np.asarray(partial, dtype=float)
    faults, errors, good = [], 0, 0

    # pulses before the first cycle, except those of a cycle already under way as the window opens
    first = cycles[0] if len(cycles) else np.inf
    for time in np.sort(np.concatenate((full[full < first], partial[partial < first]))):
        if busy_at_start and time < start + PULSE_ALLOWANCE:
            continue
        errors += 1
        faults.append(Fault(None, time, "before the first membrane cycle" if len(cycles) else "with no membrane cycle"))

    # the last cycle runs to the end of the window, and is left out only while its pulse can
    # still be on its way
    judged = len(cycles)
    if judged and busy_at_end and end - cycles[-1] < PULSE_ALLOWANCE:
        judged -= 1
    bounds = np.append(cycles, np.inf)
    for index in range(judged):
        low, high = bounds[index], bounds[index + 1]
        full_count = int(np.count_nonzero((full >= low) & (full < high)))
        partial_count = int(np.count_nonzero((partial >= low) & (partial < high)))
        if full_count == 1 and partial_count == 0:
            # only a cycle closed by the next one counts as good, as the function row counts whole cycles
            if index < len(cycles) - 1:
                good += 1
            continue

        # a partial pulse in place of the full one is one error, not a missing and a partial pulse
        if full_count == 0 and partial_count == 0:
            errors += 1
            cover = [rise for rise, fall in spans if rise < low and (fall is None or fall > low)]
            text = f"shares the pulse that rose at {cover[-1] * 1e6:.6g} us" if cover else "gave no pulse"
        else:
            errors += max(full_count - 1, 0) + partial_count
            if full_count == 0 and partial_count == 1:
                text = "gave a partial pulse"
            else:
                text = f"gave {full_count} full and {partial_count} partial pulses"
        faults.append(Fault(index, low, text))
    return faults, errors, good


def busy(wave, index):
    return (wave["out"][index] >= wave["vddn"][index] / 2
            or wave["spike"][index] >= HALF * wave["vddl"][index])


def check_spikes(wave, cycles):
    half_pulses = pulses(wave, HALF)
    full = [pulse.rise for pulse in half_pulses if pulse.top >= FULL_SWING]
    partial = partial_times(wave, half_pulses)
    tops = [pulse.top for pulse in half_pulses if pulse.fall is not None]
    spans = [(pulse.rise, pulse.fall) for pulse in half_pulses]
    faults, errors, good = judge_cycles(cycles, spans, full, partial, wave.start, wave.end,
                                        busy(wave, 0), busy(wave, -1))
    return SpikeCheck(errors, good, tops, low_level(wave), faults)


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
    load = mean_power(wave, "vddl", "iload")
    reference = mean_power(wave, "vddn", "iref")

    # the load buffer sits on vddl and the reference current comes from vddn, so both are inside the totals
    own = vddn + vddl - load - reference
    if load > vddl or reference > vddn:
        raise MeasureError(
            f"{wave.source}: the load buffer ({load * 1e9:.4g} nW) or the reference ({reference * 1e9:.4g} nW) "
            f"draws more than its supply delivers (vddl {vddl * 1e9:.4g} nW, vddn {vddn * 1e9:.4g} nW)")
    return {"p_total_nw": (vddn + vddl) * 1e9, "p_vddn_nw": vddn * 1e9, "p_vddl_nw": vddl * 1e9,
            "p_load_nw": load * 1e9, "p_ref_nw": reference * 1e9, "p_ip_nw": own * 1e9}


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


def ramp_pulses(wave):
    # levels follow vddl as it ramps, and no ratio is taken, because vddl starts at 0 V
    time, spike, vddl = wave.time, wave["spike"], wave["vddl"]
    spans = pulse_spans(time, spike, vddl / 2)
    full, partial = [], []
    for rise, fall in spans:
        swing = peak(time, spike - FULL_SWING * vddl, rise, fall)
        (full if swing >= 0 else partial).append(rise)
    return spans, full, partial


def burst_end(wave, cycles, settled):
    time, iref = wave.time, wave["iref"]
    levels = np.array([integrate(time, iref, start, stop) / (stop - start)
                       for start, stop in zip(cycles[:-1], cycles[1:])])
    above = np.flatnonzero(levels > BURST_FACTOR * settled)
    return above[-1] + 1 if above.size else 0


def settle_time(cycles):
    spans = np.diff(cycles)
    outside = np.flatnonzero(np.abs(spans / spans[-1] - 1) > SETTLE_SHARE)
    return cycles[outside[-1] + 1] if outside.size else cycles[0]


# code steps

def read_steps(path):
    edges = {}
    for name, value in read_assignments(path).items():
        match = CODE_EDGE.fullmatch(name)
        if not match:
            raise MeasureError(f"{path}: line '{name}' is not a code edge, expected upN or downN")
        edges[match[1], int(match[2])] = value
    if not edges:
        raise MeasureError(f"{path}: no code edges")

    # the run starts at code 0, so the edges alternate up1, down1, up2 and so on
    order = [(kind, number) for number in range(1, len(edges) + 1) for kind in ("up", "down")][:len(edges)]
    missing = [f"{kind}{number}" for kind, number in order if (kind, number) not in edges]
    if missing:
        raise MeasureError(f"{path}: no line '{missing[0]} = seconds'")
    times = np.array([edges[key] for key in order])
    for (before, after), (earlier, later) in zip(zip(order, order[1:]), zip(times, times[1:])):
        if later <= earlier:
            raise MeasureError(
                f"{path}: code edges out of order, {after[0]}{after[1]} at {later * 1e6:.6g} us "
                f"is not after {before[0]}{before[1]} at {earlier * 1e6:.6g} us")
    return times


def pin_edges(wave, commanded):
    time = wave.time
    half = wave["vddl"] / 2
    switched = []
    for bit in WEIGHT_BITS:
        signal = wave[bit]
        if signal[0] >= half[0]:
            raise MeasureError(f"{wave.source}: {bit} is high at the start, but the run starts at code 0")
        times = np.sort(np.concatenate((crossings(time, signal, half, rising=True),
                                        crossings(time, signal, half, rising=False))))
        if times.size != commanded.size:
            raise MeasureError(
                f"{wave.source}: {bit} switches {times.size} times, but the window gives {commanded.size} code edges")
        offsets = np.abs(times - commanded)
        worst = int(np.argmax(offsets))
        if offsets[worst] > EDGE_TOLERANCE:
            raise MeasureError(
                f"{wave.source}: {bit} switches at {times[worst] * 1e6:.6g} us, {offsets[worst] * 1e9:.4g} ns "
                f"from the code edge at {commanded[worst] * 1e6:.6g} us (limit {EDGE_TOLERANCE * 1e9:g} ns)")
        switched.append(times)

    # the code is whole once its last bit has switched
    return np.max(switched, axis=0)


# benches

def code0_rate(wave, cycles, rate1):
    window = wave.end - wave.start
    expected = CODE0_SHARE * rate1 * window
    if expected < CODE0_MIN_CYCLES:
        raise MeasureError(
            f"{wave.source}: code-0 window of {window * 1e6:.4g} us is too short, "
            f"{CODE0_SHARE * 100:g} % of the code-1 rate "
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
    rates, irregular, tops, lows, terms, trip_points = {}, [], [], [], {}, {}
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
        if code in CHARGE_CODES:
            terms.update(ramp_terms(wave, cycles, code))
        if code in TRIP_CODES:
            ramps = membrane_ramps(wave)
            trip_points[code] = (np.mean(ramps.slopes), np.mean(ramps.levels))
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
    figures.update(terms)
    try:
        trip, delay = static_trip(trip_points)
    except MeasureError as error:
        raise MeasureError(f"{directory}: {error}") from None
    figures.update({"vtrip_static_mv": trip * 1e3, "trip_delay_ns": delay * 1e9})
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


def park_time(wave):
    time, mem = wave.time, wave["mem"]
    stops = time + PARK_SPAN
    ends = np.searchsorted(time, stops, "right")
    closing = np.interp(stops, time, mem)

    # sliding maximum and minimum of mem over each start and the span that follows it
    highest, lowest = deque(), deque()
    reached = 0
    for index in range(time.size):
        if stops[index] > time[-1]:
            break
        while reached < ends[index]:
            while highest and mem[highest[-1]] <= mem[reached]:
                highest.pop()
            while lowest and mem[lowest[-1]] >= mem[reached]:
                lowest.pop()
            highest.append(reached)
            lowest.append(reached)
            reached += 1
        while highest[0] < index:
            highest.popleft()
        while lowest[0] < index:
            lowest.popleft()
        top = max(mem[highest[0]], closing[index])
        bottom = min(mem[lowest[0]], closing[index])
        if top - bottom < PARK_LIMIT:
            return time[index]
    return None


def measure_idle(directory):
    # the window is the first stretch of the run over which mem has parked
    wave = read_wave(directory / "wave.txt")
    parked = park_time(wave)
    if parked is None:
        raise MeasureError(
            f"{wave.source}: mem never parks, it moves {PARK_LIMIT * 1e3:g} mV or more within every "
            f"{PARK_SPAN * 1e6:g} us of the run up to {wave.end * 1e6:.4g} us")
    window = open_window(wave, parked, PARK_SPAN)
    figures = powers(window)
    figures.update({"park_us": parked * 1e6,
                    "mem_mv": integrate(window.time, window["mem"], window.start, window.end) / PARK_SPAN * 1e3,
                    "cycles": len(cycle_times(window))})
    return figures


def measure_mismatch(directory):
    wave = load_run(directory / "wave.txt", read_window(directory))
    cycles = cycle_times(wave)
    intervals(wave, cycles)
    return {"rate8_khz": rate(cycles) / 1e3}


def measure_restart(directory):
    # xmnf can pull outb down without the dac from each release of the interlock (levelb rising)
    # until the next trip, so o1 is judged over that stretch of every cycle
    wave = read_wave(directory / "wave.txt")
    time, o1 = wave.time, wave["o1"]
    cycles = cycle_times(wave)
    releases = crossings(time, wave["levelb"], wave["vddl"] / 2, rising=True)
    falls = crossings(time, wave["outb"], RESTART_LEVEL * wave["vddn"], rising=False)
    if len(cycles) < RESTART_MIN_CYCLES:
        raise MeasureError(f"{wave.source}: {len(cycles)} membrane cycles in the run, at least {RESTART_MIN_CYCLES} needed")
    if not releases.size:
        raise MeasureError(f"{wave.source}: levelb never rises through half of vddl")

    highest = -math.inf
    for release in releases:
        later = falls[falls > release]
        highest = max(highest, peak(time, o1, release, later[0] if later.size else None))

    # the first cycle starts from the operating point, so the rate is taken from the second on
    return {"rate1_khz": rate(cycles[1:]) / 1e3, "o1_high_mv": highest * 1e3, "cycles": len(cycles)}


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


def measure_core(directory):
    wave = read_wave(directory / "core.txt")
    start = read_window(directory)
    if start >= wave.end:
        raise MeasureError(f"{directory / 'core.txt'}: t0 = {start:g} s is past the end of the data")
    window = wave.since(start)
    cycles = cycle_times(window)
    spikes = check_spikes(window, cycles)
    figures = {"cycles": len(cycles), "pulse_errors": spikes.errors}
    if len(cycles) >= 2:
        figures["period_ns"] = float(np.mean(np.diff(cycles))) * 1e9
    return figures


def measure_startup(directory):
    wave = read_wave(directory / "wave.txt")
    settled = read_entry(directory / "settled.txt", "iref", "amperes")
    if settled <= 0:
        raise MeasureError(
            f"{directory / 'settled.txt'}: settled iref of {settled:.4g} A, it must be a positive current")
    first = first_spike(wave)

    # every cycle from power-up on is judged
    cycles = cycle_times(wave)
    spans, full, partial = ramp_pulses(wave)
    faults, _, _ = judge_cycles(cycles, spans, full, partial, wave.start, wave.end, False, busy(wave, -1))
    if faults:
        raise MeasureError(
            f"{wave.source}: {len(faults)} pulse faults in {len(cycles)} membrane cycles from power-up, "
            f"the first: {faults[0].describe()}")

    last_burst = burst_end(wave, cycles, settled)
    after = len(cycles) - last_burst
    if after < BURST_MIN_CYCLES:
        raise MeasureError(
            f"{wave.source}: {after} membrane cycles after the start-up burst, which lasts until "
            f"{cycles[last_burst] * 1e6:.4g} us (iref above {BURST_FACTOR:g} times its settled "
            f"{settled * 1e9:.4g} nA), at least {BURST_MIN_CYCLES} needed")
    return {"first_spike_us": first * 1e6, "settle_us": settle_time(cycles) * 1e6,
            "burst_us": cycles[last_burst] * 1e6, "cycles": len(cycles), "cycles_after_burst": after}


def caught_edges(wave, cycles, falling):
    # an edge is caught when out of a cycle is up and the spike of that cycle has not risen yet
    time = wave.time
    rises = crossings(time, spike_ratio(wave), HALF, rising=True)
    caught = []
    for edge in falling:
        started = cycles[cycles < edge]
        if not started.size:
            continue
        out_rise = started[-1]
        if np.interp(edge, time, wave["out"]) < np.interp(edge, time, wave["vddn"]) / 2:
            continue
        if np.any((rises >= out_rise) & (rises < edge)):
            continue
        later = cycles[cycles > edge]
        spike = rises[(rises >= edge) & (rises < (later[0] if later.size else np.inf))]
        caught.append((edge - out_rise, spike[0] - edge if spike.size else None))
    return caught


def measure_step(directory):
    wave = read_wave(directory / "wave.txt")
    edges = pin_edges(wave, read_steps(directory / "window.txt"))

    # every cycle of the run is judged, across the edges too
    cycles = cycle_times(wave)
    spikes = check_spikes(wave, cycles)

    # the cut-off may stop a cycle that starts within the allowance after a falling edge; it
    # must then give no pulse at all, and a partial pulse stays a fault. a cycle whose out rose
    # before the edge is owed its whole pulse
    falling = edges[1::2]
    def aborted(fault):
        since = fault.time - falling
        return fault.cycle is not None and fault.text == "gave no pulse" and bool(
            np.any((since >= 0) & (since < CUTOFF_ALLOWANCE)))
    stopped = [fault for fault in spikes.faults if aborted(fault)]
    faults = [(fault.time, fault.describe()) for fault in spikes.faults if not aborted(fault)]
    full = np.array([pulse.rise for pulse in pulses(wave, HALF) if pulse.top >= FULL_SWING])

    bounds = np.concatenate(([wave.start], edges, [wave.end]))
    code0_cycles, code15_cycles, delays, spike_top, mem_levels = 0, [], [], 0.0, []
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        span = f"code {15 if index % 2 else 0} span from {start * 1e6:.6g} us"
        if index % 2:
            count = int(np.count_nonzero((cycles >= start) & (cycles < stop)))
            code15_cycles.append(count)
            if count < CODE15_MIN_CYCLES:
                faults.append((start, f"{span} to {stop * 1e6:.6g} us gave {count} membrane cycles, "
                                      f"at least {CODE15_MIN_CYCLES} needed"))
            first = full[(full >= start) & (full < stop)]
            if first.size:
                delays.append(first[0] - start)
            else:
                faults.append((start, f"{span} gave no full-swing pulse"))
            continue

        # a cycle under way at a falling edge may finish within the allowance
        opened = start + CUTOFF_ALLOWANCE if index else start
        if opened >= stop:
            raise MeasureError(f"{wave.source}: {span} ends before its allowance of "
                               f"{CUTOFF_ALLOWANCE * 1e6:g} us is over")
        half = np.interp(opened, wave.time, wave["vddn"]) / 2
        if np.interp(opened, wave.time, wave["out"]) >= half:
            code0_cycles += 1
            faults.append((opened, f"out still high at {opened * 1e6:.6g} us, the end of the allowance in the {span}"))
        # a cycle under way at the edge, or one that starts within the allowance, must end with
        # its reset; a ramp that the edge merely stops keeps its charge
        under_way = index and (np.interp(start, wave.time, wave["out"]) >= np.interp(start, wave.time, wave["vddn"]) / 2
                               or np.any((cycles >= start) & (cycles < opened)))
        if under_way:
            mem = np.interp(opened, wave.time, wave["mem"])
            mem_levels.append(mem)
            if mem >= half:
                faults.append((opened, f"mem at {mem * 1e3:.4g} mV at {opened * 1e6:.6g} us, the end of the allowance "
                                       f"in the {span}, not below half of vddn ({half * 1e3:.4g} mV)"))
        for cycle in np.flatnonzero((cycles >= opened) & (cycles < stop)):
            code0_cycles += 1
            faults.append((cycles[cycle], f"cycle {cycle + 1} at {cycles[cycle] * 1e6:.6g} us in the {span}"))
        quiet = wave.since(opened, stop)
        share = spike_ratio(quiet)
        top = share.max()
        spike_top = max(spike_top, top)
        if top >= PARTIAL_LEVEL:
            limit = f"(limit {PARTIAL_LEVEL * 100:g} %)"
            if share[0] >= PARTIAL_LEVEL:
                faults.append((opened, f"spike still up at {opened * 1e6:.6g} us, the end of the allowance in the "
                                       f"{span}, and reaches {top * 100:.4g} % of vddl {limit}"))
            else:
                above = crossings(quiet.time, share, PARTIAL_LEVEL, rising=True)[0]
                faults.append((above, f"spike at {above * 1e6:.6g} us reaches {top * 100:.4g} % of vddl "
                                      f"in the {span} {limit}"))

    caught = caught_edges(wave, cycles, falling)
    if not caught:
        faults.append((wave.start, "no falling edge lands between the rise of out and the rise of spike of a cycle"))

    figures = {"pulse_errors": spikes.errors - len(stopped), "stopped_cycles": len(stopped),
               "code0_cycles": code0_cycles, "code15_cycles_min": min(code15_cycles)}
    if len(delays) == len(code15_cycles):
        figures["first_cycle_us"] = max(delays) * 1e6
    figures["code0_spike_pct"] = spike_top * 100
    if mem_levels:
        figures["code0_mem_mv"] = max(mem_levels) * 1e3
    figures["caught_edges"] = len(caught)
    if caught:
        figures["edge_after_out_ns"] = min(after for after, _ in caught) * 1e9
        if all(spike is not None for _, spike in caught):
            figures["spike_after_edge_ns"] = min(spike for _, spike in caught) * 1e9
    if faults:
        faults.sort(key=lambda fault: fault[0])
        shown = "; ".join(text for _, text in faults[:FAULTS_SHOWN])
        more = f"; {len(faults) - FAULTS_SHOWN} more" if len(faults) > FAULTS_SHOWN else ""
        noun = "fault" if len(faults) == 1 else "faults"
        raise MeasureFault(f"{wave.source}: {len(faults)} {noun} over {edges.size} code edges and "
                           f"{len(cycles)} membrane cycles: {shown}{more}", figures)
    return figures


# supply order

def read_order(path):
    entries = read_assignments(path)
    keys = ["ramp"] + [f"{run}.{supply}" for run, supplies in ORDER_RUNS.items() for supply in supplies]
    missing = [key for key in keys if key not in entries]
    if missing:
        raise MeasureError(f"{path}: no line '{missing[0]} = seconds'")
    unknown = [key for key in entries if key not in keys]
    if unknown:
        raise MeasureError(f"{path}: line '{unknown[0]}' is not a supply start of the order bench")
    ramp = entries["ramp"]
    if ramp <= 0:
        raise MeasureError(f"{path}: ramp of {ramp:g} s, it must be positive")
    starts = {run: {supply: entries[f"{run}.{supply}"] for supply in supplies} for run, supplies in ORDER_RUNS.items()}
    return ramp, starts


def check_supply(wave, supply, start, ramp):
    time, values = wave.time, wave[supply]
    final = values[-1]
    if final <= 0:
        raise MeasureError(f"{wave.source}: {supply} ends at {final:.4g} V")
    if start + ramp >= wave.end:
        raise MeasureError(f"{wave.source}: the run ends at {wave.end * 1e6:.6g} us, before {supply} is up "
                           f"at {(start + ramp) * 1e6:.6g} us")
    before = np.abs(values[time < start])
    if before.size and before.max() > SUPPLY_SHARE * final:
        raise MeasureError(f"{wave.source}: {supply} reaches {before.max():.4g} V before its ramp at "
                           f"{start * 1e6:.6g} us")
    after = np.abs(values[time >= start + ramp] / final - 1)
    if after.max() > SUPPLY_SHARE:
        worst = time[time >= start + ramp][int(np.argmax(after))]
        raise MeasureError(f"{wave.source}: {supply} is {after.max() * 100:.3g} % off its final {final:.4g} V "
                           f"at {worst * 1e6:.6g} us, after its ramp")


def absent_run(wave, start, ramp):
    check_supply(wave, "vddl", start, ramp)
    highest = np.abs(wave["vddn"]).max()
    if highest > ABSENT_LIMIT:
        raise MeasureError(f"{wave.source}: vddn reaches {highest * 1e3:.4g} mV, but it is held at 0")
    if wave.end - ORDER_TAIL < start + ramp:
        raise MeasureError(f"{wave.source}: the run ends at {wave.end * 1e6:.6g} us, too short for "
                           f"{ORDER_TAIL * 1e6:g} us of current after vddl is up")
    logic = wave["vddl"][-1]
    settled = wave.since(start + ramp)
    tail = wave.since(wave.end - ORDER_TAIL)
    return {"spike_pct": wave["spike"].max() / logic * 100,
            "spike_after_ramp_pct": settled["spike"].max() / logic * 100,
            "level_pct": wave["level"].max() / logic * 100,
            "ivddl_mean_na": integrate(tail.time, tail["ivddl"], tail.start, tail.end) / ORDER_TAIL * 1e9,
            "ivddl_peak_na": tail["ivddl"].max() * 1e9}


def ordered_run(wave, starts, ramp):
    for supply, start in starts.items():
        check_supply(wave, supply, start, ramp)

    # spike low while the first supply is up and the other absent, one pulse a cycle once both
    # are up; a cycle may fire while the later supply is still ramping, which neither window judges
    first, later = min(starts.values()) + ramp, max(starts.values())
    up = later + ramp
    early = wave.since(first, later)
    judged = wave.since(up)
    cycles = cycle_times(judged)
    spikes = check_spikes(judged, cycles)
    return up, {"early_spike_pct": early["spike"].max() / wave["vddl"][-1] * 100, "cycles": len(cycles),
                "pulse_errors": spikes.errors}, spikes.faults


def measure_order(directory):
    ramp, starts = read_order(directory / "window.txt")
    absent = absent_run(read_wave(directory / "wave_vddn_absent.txt"), starts["vddn_absent"]["vddl"], ramp)
    details = {f"vddn_absent_{name}": value for name, value in absent.items()}

    # pulse faults count in the row; too few cycles leave the run unjudged
    highest, errors, short, faults = absent["spike_after_ramp_pct"], 0, [], []
    for run in ("vddl_first", "vddn_first"):
        wave = read_wave(directory / f"wave_{run}.txt")
        up, terms, spike_faults = ordered_run(wave, starts[run], ramp)
        details.update({f"{run}_{name}": value for name, value in terms.items()})
        highest = max(highest, terms["early_spike_pct"])
        errors += terms["pulse_errors"]
        faults += [f"{run}: {fault.describe()}" for fault in spike_faults]
        if terms["cycles"] < ORDER_MIN_CYCLES:
            short.append(f"{run}: {terms['cycles']} membrane cycles after both supplies are up at "
                         f"{up * 1e6:.6g} us, at least {ORDER_MIN_CYCLES} needed")

    figures = {"absent_spike_pct": highest, "pulse_errors": errors, **details}
    if short:
        raise MeasureFault(f"{directory}: {'; '.join(short + faults[:FAULTS_SHOWN])}", figures)
    return figures


BENCHES = {
    "function": measure_function,
    "codes": measure_codes,
    "span": measure_span,
    "active": measure_active,
    "idle": measure_idle,
    "mismatch": measure_mismatch,
    "restart": measure_restart,
    "supply": measure_supply,
    "startup": measure_startup,
    "step": measure_step,
    "order": measure_order,
    "core": measure_core,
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
        # a bench that judges its own faults still prints what it measured
        if isinstance(error, MeasureFault):
            print_figures(error.figures)
        print(f"capspyk.measure {bench}: error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")


if __name__ == "__main__":
    sys.exit(main())
