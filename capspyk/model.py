import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# the dac is binary weighted by design, so a code draws code/15 of the full-scale current
FULL_SCALE = 15


class ModelError(Exception):
    pass


# block parameters, all taken from simulations at one corner

@dataclass
class Dac:
    mem: np.ndarray          # v, mem voltage of the sweeps
    full_scale: np.ndarray   # a, net current into mem at code 15
    open_bits: np.ndarray    # a, net current into mem at code 0, with the core held as in a ramp
    core: np.ndarray         # a, net current into mem with every unit off at its gate
    bits: dict = field(default_factory=dict)   # code: net current at mem 0 v, a

    def at(self, values, mem):
        return np.interp(mem, self.mem, values)

    def on_unit(self, mem):
        return (self.at(self.full_scale, mem) - self.at(self.core, mem)) / FULL_SCALE

    def open_unit(self, mem):
        return (self.at(self.open_bits, mem) - self.at(self.core, mem)) / FULL_SCALE

    def current(self, code, mem):
        return code * self.on_unit(mem) + (FULL_SCALE - code) * self.open_unit(mem) + self.at(self.core, mem)


@dataclass
class Core:
    vddn: float
    c_mem: float             # f, from the ramp slope at the middle test current
    c_f: float               # f, mem to out, from the ac run
    v_m: float               # v, trip of inverter 1 for a ramp of zero slope
    t_d: float               # s, mem overshoots v_m by t_d times its slope before outb falls
    currents: np.ndarray     # a, charging current at the trip in each core run
    v_reset: np.ndarray      # v, mem when out falls through vddn/2
    returned: np.ndarray     # share of the fall of out that the reset path gives back to mem
    overheads: np.ndarray    # s, a cycle's time outside the ramp
    ls_delays: np.ndarray    # s, out up to level up
    spike_widths: np.ndarray  # s

    def at(self, values, current):
        return float(np.interp(math.log(current), np.log(self.currents), values))

    def v_trip(self, current):
        return self.v_m + self.t_d * current / self.c_mem

    def charge(self, current):
        return (self.c_mem * (self.v_trip(current) - self.at(self.v_reset, current))
                + (1 - self.at(self.returned, current)) * self.c_f * self.vddn)

    def overhead(self, current):
        return self.at(self.overheads, current)

    def ramp(self, charging, iterations=4, points=200):
        # the trip depends on the current that reaches it, so the two are found together
        trip = self.v_m
        for _ in range(iterations):
            current = float(charging(trip))
            if current <= 0:
                return math.inf, current
            trip = self.v_trip(current)
        mem = np.linspace(trip - self.charge(current) / self.c_mem, trip, points)
        flowing = charging(mem)
        if np.any(flowing <= 0):
            return math.inf, current
        return float(np.trapezoid(self.c_mem / flowing, mem)), current


@dataclass
class Blocks:
    dac: Dac
    core: Core


# the model

def period(blocks, code):
    time, current = blocks.core.ramp(lambda mem: blocks.dac.current(code, mem))
    if not math.isfinite(time):
        return math.inf
    return time + blocks.core.overhead(current)


def rate(blocks, code):
    return 0.0 if code == 0 else 1 / period(blocks, code)


def rate_sigma(blocks, code, current_sigma, trip_sigma):
    # both spreads act on the ramp alone, the overhead is taken as matched
    core = blocks.core
    time, current = core.ramp(lambda mem: blocks.dac.current(code, mem))
    charge_sigma = core.c_mem * trip_sigma / core.charge(current)
    return time / period(blocks, code) * math.hypot(current_sigma, charge_sigma)


# values far outside these bounds come from a wrong unit or a failed run, never from the circuit
BOUNDS = {
    "full-scale current": (10e-12, 100e-9, "a"),
    "mem capacitance": (1e-15, 1e-12, "f"),
    "coupling capacitance": (0.1e-15, 1e-12, "f"),
    "trip": (0.0, 1.0, "of vddn"),
    "neuron supply": (0.1, 2.0, "v"),
    "overhead": (-5e-6, 100e-6, "s"),
}


def check_blocks(blocks):
    dac, core = blocks.dac, blocks.core
    values = {
        "full-scale current": [float(dac.on_unit(core.v_m)) * FULL_SCALE],
        "mem capacitance": [core.c_mem],
        "coupling capacitance": [core.c_f],
        "trip": [core.v_trip(current) / core.vddn for current in core.currents],
        "neuron supply": [core.vddn],
        "overhead": list(core.overheads),
    }
    for name, numbers in values.items():
        low, high, unit = BOUNDS[name]
        for number in numbers:
            if not math.isfinite(number) or not low <= number <= high:
                raise ModelError(f"{name} {number:.4g} {unit} lies outside {low:g} to {high:g} {unit}")
    full_scale = float(np.max(np.abs(dac.full_scale)))
    for name in ("open_bits", "core"):
        leakage = float(np.max(np.abs(getattr(dac, name))))
        if not leakage < full_scale:
            raise ModelError(f"dac {name} current {leakage:.4g} a is not below the full-scale current {full_scale:.4g} a")
    if core.c_f >= core.c_mem:
        raise ModelError(f"coupling capacitance {core.c_f:.4g} f is not below the mem capacitance {core.c_mem:.4g} f")


# blocks as numbers, for the records

def blocks_to_dict(blocks):
    def plain(value):
        return value.tolist() if isinstance(value, np.ndarray) else value
    dac = {name: plain(getattr(blocks.dac, name)) for name in ("mem", "full_scale", "open_bits", "core")}
    dac["bits"] = {str(code): value for code, value in blocks.dac.bits.items()}
    core = {name: plain(getattr(blocks.core, name)) for name in Core.__dataclass_fields__}
    return {"dac": dac, "core": core}


def blocks_from_dict(data):
    try:
        dac = data["dac"]
        bits = {int(code): float(value) for code, value in dac["bits"].items()}
        arrays = {name: np.array(dac[name], dtype=float) for name in ("mem", "full_scale", "open_bits", "core")}
        core = {name: (np.array(value, dtype=float) if isinstance(value, list) else float(value))
                for name, value in data["core"].items()}
        blocks = Blocks(Dac(bits=bits, **arrays), Core(**core))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"blocks: unreadable ({type(error).__name__}: {error})") from None
    check_blocks(blocks)
    return blocks


def write_blocks(path, blocks):
    Path(path).write_text(json.dumps(blocks_to_dict(blocks), indent=1) + "\n")


def read_blocks(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: missing file") from None
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: unreadable ({error})") from None
    return blocks_from_dict(data)
