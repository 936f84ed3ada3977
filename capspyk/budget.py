import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# sizes in um, from ip/capspyk_dac.spice
DAC_UNIT = (0.3, 0.95)
DAC_SWITCH = (0.15, 0.13)
REFERENCE_UNITS = 10
CODE8_UNITS = 8

# sizes in um, from ip/capspyk_core.spice
INV1_NMOS = (0.15, 0.5)
INV1_PMOS = (0.15, 0.25)
RESET_NMOS = (0.3, 1.0)
ENABLE_NMOS = (0.15, 0.13)
ENABLE_COUNT = 3
CF_SIDE = 1.15

# kit
AVT_NMOS = 3.9e-3
AVT_PMOS = 2.2e-3
MIM_AREA = 1.5e-15
MIM_PERIMETER = 40e-18
MIM_WCS = 1.1  # area factor of the kit's cap_wcs corner
SWEEP_WIDTH = 0.15
SWEEP_LENGTHS = {"l013": 0.13, "l025": 0.25, "l05": 0.5, "l1": 1.0, "l2": 2.0, "l8": 8.0}
BOLTZMANN_OVER_Q = 8.617333e-5

# design values
IREF = 1e-9
LSB = 100e-12
COUPLING = 0.8  # mem step over vddn when out switches
SPAN = 10
SPAN_CODE = 15

# specification limits
SIGMA_LIMIT = 15.0
SIGMA_STRETCH = 8.0
SUPPLY_LIMIT = 30.0

# architecture budgets
BUDGET_DAC = 5.0
BUDGET_TRIP = 3.0
BUDGET_LEAKAGE = 10.0
BUDGET_SUPPLY = 15.0
BUDGET_RESET = 20e-9
BUDGET_MEM_LEAKAGE = 30e-12
BUDGET_FAST_LSB = (1.5, 2.0)
BUDGET_LS_STANDBY = 2.5e-9
OVERHEAD_PARTS = {"reset": 40e-9, "out rise": 30e-9, "level shifter": 150e-9}
IREF_COMPLIANCE = 0.050

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/capspyk.toml"
LIMITS = ROOT / "signoff" / "capspyk.limits.toml"
CORNERS = ("tt", "slow", "fast")
FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$",
                    re.MULTILINE | re.IGNORECASE)


class BudgetError(Exception):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    vddl: float
    temp: float

    @property
    def thermal(self):
        return BOLTZMANN_OVER_Q * (self.temp + 273.15)


# bench figures

class Figures:
    def __init__(self, source, values):
        self.source = source
        self.values = values

    def __getitem__(self, name):
        if name not in self.values:
            raise BudgetError(f"{self.source}: no figure '{name}'")
        return self.values[name]


def parse_figures(source, text):
    values = {}
    for name, number in FIGURE.findall(text):
        value = float(number)
        if not math.isfinite(value):
            raise BudgetError(f"{source}: figure '{name}' is {number}")
        values[name] = value
    if not values:
        raise BudgetError(f"{source}: no 'name = number' line")
    return Figures(source, values)


def read_corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"{path}: unreadable ({error})") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], float(entry["vdd"]), float(entry["params"]["vddl"]),
                                            float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise BudgetError(f"{path}: corner entry without name, vdd, temp and params.vddl") from None
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise BudgetError(f"{path}: no corner {', '.join(missing)}")
    return corners


def simulate(bench, corner, out, reuse=False):
    log = Path(out) / "spec" / bench / corner / "run.log"
    if not reuse:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
        try:
            result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
        except FileNotFoundError:
            raise BudgetError("signoff is not installed") from None
        if result.returncode != 0:
            tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
            raise BudgetError(f"{' '.join(command)} failed (exit {result.returncode}):\n{tail}")
    try:
        text = log.read_text()
    except OSError:
        raise BudgetError(f"{log}: missing run log of {bench} at {corner}") from None
    return parse_figures(f"{bench} at {corner}", text)


# device currents from the sweep

def length_current(figures, prefix, length):
    """Current in A of a 0.15 um wide device, log-interpolated over the swept lengths."""
    lengths = np.array(list(SWEEP_LENGTHS.values()))
    if not lengths.min() <= length <= lengths.max():
        raise BudgetError(f"{figures.source}: length {length} um is outside the swept {lengths.min()} to "
                          f"{lengths.max()} um")
    currents = np.array([figures[f"{prefix}_{tag}"] for tag in SWEEP_LENGTHS]) * 1e-12
    if np.any(currents <= 0):
        raise BudgetError(f"{figures.source}: {prefix} is not positive at every length")
    return float(np.exp(np.interp(np.log(length), np.log(lengths), np.log(currents))))


def device_current(figures, prefix, size):
    width, length = size
    return length_current(figures, prefix, length) * width / SWEEP_WIDTH


class PmosCurve:
    """Saturated current of a pMOS against Vsg, piecewise exponential through the swept biases."""

    def __init__(self, figures, corner, size):
        points = {0.0: device_current(figures, "p_off", size), 0.25: device_current(figures, "p_sg25", size),
                  0.30: device_current(figures, "p_sg30", size), corner.vdd: device_current(figures, "p_on", size)}
        self.vsg = np.array(sorted(points))
        self.log_current = np.log([points[vsg] for vsg in self.vsg])
        if np.any(np.diff(self.log_current) <= 0):
            raise BudgetError(f"{figures.source}: pMOS current does not rise with Vsg")

    def slope(self, vsg):
        index = int(np.clip(np.searchsorted(self.vsg, vsg) - 1, 0, self.vsg.size - 2))
        return (self.log_current[index + 1] - self.log_current[index]) / (self.vsg[index + 1] - self.vsg[index])

    def current(self, vsg):
        index = int(np.clip(np.searchsorted(self.vsg, vsg) - 1, 0, self.vsg.size - 2))
        return float(np.exp(self.log_current[index] + self.slope(vsg) * (vsg - self.vsg[index])))


def diode_vsg(curve, corner, current):
    # the diode has Vsd = Vsg, so it leaves saturation when Vsg nears a few kT/q
    def shortfall(vsg):
        return curve.current(vsg) * (1 - math.exp(-vsg / corner.thermal)) - current

    low, high = 1e-4, corner.vdd
    if shortfall(low) > 0 or shortfall(high) < 0:
        raise BudgetError(f"no reference diode bias for {current * 1e12:.3g} pA a unit at {corner.name}")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (low, middle) if shortfall(middle) > 0 else (middle, high)
    return (low + high) / 2


def nmos_slope(figures, corner, size):
    """Subthreshold slope d ln(I) / d Vgs of an nMOS between Vgs 0 and vdd."""
    on = device_current(figures, "n_on", size)
    off = device_current(figures, "n_off", size)
    return math.log(on / off) / corner.vdd


def pelgrom(avt, size):
    width, length = size
    return avt / math.sqrt(width * length)


def cf(wcs=False):
    area = MIM_AREA * (MIM_WCS if wcs else 1.0)
    return area * CF_SIDE ** 2 + MIM_PERIMETER * 4 * CF_SIDE


# the budget

def stack_sigma(figures, corner):
    # each of the three equal devices carries about a third of the stack's sensitivity to its own Vt
    slope = math.log(figures["n_off_l013"] / figures["n_neg_l013"]) / 0.2
    return slope * pelgrom(AVT_NMOS, ENABLE_NMOS) / math.sqrt(ENABLE_COUNT)


def rate_error(devices, dac_fast, corners):
    typical, fast = corners["tt"], corners["fast"]
    tt = devices["tt"]

    unit = PmosCurve(tt, typical, DAC_UNIT)
    unit_vsg = diode_vsg(unit, typical, IREF / REFERENCE_UNITS)
    gm_over_id = unit.slope(unit_vsg)
    slope_factor = 1 / (gm_over_id * typical.thermal)
    unit_sigma = pelgrom(AVT_PMOS, DAC_UNIT)
    dac = gm_over_id * unit_sigma * math.sqrt(1 / CODE8_UNITS + 1 / REFERENCE_UNITS) * 100

    nmos_sigma = pelgrom(AVT_NMOS, INV1_NMOS)
    pmos_sigma = pelgrom(AVT_PMOS, INV1_PMOS)
    nmos_slope_tt = nmos_slope(tt, typical, INV1_NMOS)
    pmos_slope_tt = math.log(device_current(tt, "p_on", INV1_PMOS) / device_current(tt, "p_off", INV1_PMOS)) / typical.vdd
    trip_sigma = math.hypot(nmos_slope_tt * nmos_sigma, pmos_slope_tt * pmos_sigma) / (nmos_slope_tt + pmos_slope_tt)
    swing = COUPLING * typical.vdd
    trip = trip_sigma / swing * 100

    stack = devices["fast"]["stack3_off_pa"] * 1e-12
    stack_3sigma = stack * math.exp(3 * stack_sigma(devices["fast"], fast))
    dac_leak = max(abs(dac_fast["i_c0_pa"]), abs(dac_fast["leak_c0_worst_pa"])) * 1e-12
    code8 = dac_fast["i_c8_pa"] * 1e-12
    leakage = (stack + dac_leak) / code8 * 100
    leakage_3sigma = (stack_3sigma + dac_leak) / code8 * 100

    low, high = corners["slow"].vdd, fast.vdd
    supply = max(abs(typical.vdd / low - 1), abs(typical.vdd / high - 1)) * 100

    return {
        "unit_vsg": unit_vsg, "gm_over_id": gm_over_id, "slope_factor": slope_factor, "unit_sigma": unit_sigma,
        "dac": dac, "trip_sigma": trip_sigma, "swing": swing, "trip": trip,
        "random": math.hypot(dac, trip),
        "stack": stack, "stack_3sigma": stack_3sigma, "dac_leak": dac_leak, "code8": code8,
        "leakage": leakage, "leakage_3sigma": leakage_3sigma,
        "supply_low": (typical.vdd / low - 1) * 100, "supply_high": (typical.vdd / high - 1) * 100,
        "supply": supply,
    }


def windows(devices, dac_runs, corners):
    slow, fast = corners["slow"], corners["fast"]

    reset = device_current(devices["slow"], "n_on", RESET_NMOS)
    stack = devices["fast"]["stack3_off_pa"] * 1e-12
    stack_3sigma = stack * math.exp(3 * stack_sigma(devices["fast"], fast))

    unit_slow = PmosCurve(devices["slow"], slow, DAC_UNIT)
    vsg_slow = diode_vsg(unit_slow, slow, IREF / REFERENCE_UNITS)
    unit_fast = PmosCurve(devices["fast"], fast, DAC_UNIT)
    vsg_fast = diode_vsg(unit_fast, fast, IREF / REFERENCE_UNITS)
    lsb_fast = unit_fast.current(vsg_fast)

    level_shifter = []
    for tag, length in SWEEP_LENGTHS.items():
        on = devices["slow"][f"n_on_vddl_{tag}"] * 1e-12
        off = devices["fast"][f"n_off_vddl_{tag}"] * 1e-12
        level_shifter.append((length, on, off, on / off))

    cf_wcs = cf(wcs=True)
    charge = cf_wcs * slow.vdd
    limit = charge / LSB * (1 - SPAN / SPAN_CODE) / (SPAN - 1)
    return {
        "reset": reset, "stack": stack, "stack_3sigma": stack_3sigma, "reset_ratio": reset / stack,
        "vsg_slow": vsg_slow, "iref_headroom": slow.vdd - vsg_slow, "vsg_fast": vsg_fast, "lsb_fast": lsb_fast,
        "iref_mv_bench": dac_runs["slow"]["iref_mv"], "lsb_fast_bench": dac_runs["fast"]["lsb_pa"] * 1e-12,
        "level_shifter": level_shifter, "ls_off_budget": BUDGET_LS_STANDBY / fast.vddl,
        "cf": cf(), "cf_wcs": cf_wcs, "charge": charge, "overhead_limit": limit,
        "overhead_parts": sum(OVERHEAD_PARTS.values()), "reset_time": charge / reset,
    }


# printing

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([line(header), line(["-" * width for width in widths])] + [line(row) for row in rows])


def size(pair):
    return f"{pair[0]:g}/{pair[1]:g}"


def report(error, window, corners):
    typical, slow, fast = corners["tt"], corners["slow"], corners["fast"]
    lines = ["Rate error at code 8", ""]
    rows = [
        ["DAC mismatch", f"{error['dac']:.2f} %", "1 sigma", "tt", f"{BUDGET_DAC:g} %", ""],
        ["trip-point spread", f"{error['trip']:.2f} %", "1 sigma", "tt", f"{BUDGET_TRIP:g} %", ""],
        ["mismatch total", f"{error['random']:.2f} %", "1 sigma", "tt", "",
         f"{SIGMA_LIMIT:g} % (stretch {SIGMA_STRETCH:g} %)"],
        ["hot leakage", f"{error['leakage']:.2f} %", "nominal", "fast", f"{BUDGET_LEAKAGE:g} %", ""],
        ["", f"{error['leakage_3sigma']:.2f} %", "3 sigma", "fast", f"{BUDGET_LEAKAGE:g} %", ""],
        [f"supply {slow.vdd:.2f} to {fast.vdd:.2f} V", f"{error['supply']:.2f} %", "worst", "tt",
         f"{BUDGET_SUPPLY:g} %", f"{SUPPLY_LIMIT:g} %"],
    ]
    lines += [table(["contributor", "error", "kind", "corner", "budget", "specification"], rows), ""]
    lines += [
        f"DAC mismatch: sigma(Vt) {error['unit_sigma'] * 1e3:.2f} mV a unit, gm/Id {error['gm_over_id']:.1f} /V "
        f"(n {error['slope_factor']:.2f}) at Vsg {error['unit_vsg'] * 1e3:.0f} mV,",
        f"  {CODE8_UNITS} output units against {REFERENCE_UNITS} diode units.",
        f"Trip point: sigma {error['trip_sigma'] * 1e3:.1f} mV over a {error['swing'] * 1e3:.0f} mV membrane swing "
        f"({COUPLING:g} x vddn).",
        f"Hot leakage: reset path {error['stack'] * 1e12:.1f} pA ({error['stack_3sigma'] * 1e12:.0f} pA at 3 sigma) "
        f"plus DAC code 0 {error['dac_leak'] * 1e12:.1f} pA,",
        f"  against code 8 {error['code8'] * 1e12:.0f} pA (DAC bench).",
        f"Supply: rate against 1 / vddn, {error['supply_low']:+.1f} % at {slow.vdd:.2f} V, "
        f"{error['supply_high']:+.1f} % at {fast.vdd:.2f} V.",
        "",
        "Device windows",
        "",
    ]
    rows = [
        ["reset nMOS on", "slow", f"Vgs {slow.vdd:.2f} V, Vds 0.2 V", f"{window['reset'] * 1e9:.1f} nA",
         f">= {BUDGET_RESET * 1e9:g} nA"],
        ["reset path off", "fast", "stack, Vds 0.2 V", f"{window['stack'] * 1e12:.1f} pA", ""],
        ["", "fast", "stack, 3 sigma", f"{window['stack_3sigma'] * 1e12:.0f} pA",
         f"<= {BUDGET_MEM_LEAKAGE * 1e12:g} pA"],
        ["reset on over off", "", "", f"{window['reset_ratio']:.0f}", ""],
        ["iref pin", "slow", f"diode Vsg {window['vsg_slow'] * 1e3:.0f} mV", f"{window['iref_headroom'] * 1e3:.0f} mV",
         f">= {IREF_COMPLIANCE * 1e3:g} mV"],
        ["", "slow", "DAC bench", f"{window['iref_mv_bench']:.0f} mV", f">= {IREF_COMPLIANCE * 1e3:g} mV"],
        ["DAC LSB", "fast", f"diode Vsg {window['vsg_fast'] * 1e3:.0f} mV", f"{window['lsb_fast'] * 1e12:.0f} pA",
         f"{BUDGET_FAST_LSB[0] * LSB * 1e12:g} to {BUDGET_FAST_LSB[1] * LSB * 1e12:g} pA"],
        ["", "fast", "DAC bench", f"{window['lsb_fast_bench'] * 1e12:.0f} pA",
         f"{BUDGET_FAST_LSB[0] * LSB * 1e12:g} to {BUDGET_FAST_LSB[1] * LSB * 1e12:g} pA"],
    ]
    lines += [table(["window", "corner", "condition", "value", "budget"], rows), ""]

    lines += [f"Level shifter input nMOS, W 0.15 um, on at slow (Vgs {slow.vdd:.2f} V, Vds {slow.vddl:.2f} V) "
              f"and off at fast (Vgs 0, Vds {fast.vddl:.2f} V)", ""]
    rows = [[f"{length:g}", f"{on * 1e9:.3g} nA", f"{off * 1e9:.3g} nA", f"{ratio:.3g}"]
            for length, on, off, ratio in window["level_shifter"]]
    lines += [table(["L (um)", "on, slow", "off, fast", "on over off"], rows), ""]
    lines += [f"The off current is of one device, an upper bound for a stack. The level shifter's standby share "
              f"of {BUDGET_LS_STANDBY * 1e9:g} nW",
              f"allows {window['ls_off_budget'] * 1e9:.2f} nA at {fast.vddl:.2f} V.", ""]

    lines += ["Overhead a cycle at slow", ""]
    rows = [
        ["Cf, typical", f"{window['cf'] * 1e15:.2f} fF"],
        ["Cf, wcs", f"{window['cf_wcs'] * 1e15:.2f} fF"],
        [f"Q = Cf x {slow.vdd:.2f} V", f"{window['charge'] * 1e15:.3f} fC"],
        [f"limit Q / (27 x {LSB * 1e12:g} pA) for a span of {SPAN}", f"{window['overhead_limit'] * 1e9:.0f} ns"],
        ["budget: " + ", ".join(f"{name} {value * 1e9:g} ns" for name, value in OVERHEAD_PARTS.items()),
         f"{window['overhead_parts'] * 1e9:.0f} ns"],
        ["reset, Q over the reset nMOS current", f"{window['reset_time'] * 1e9:.0f} ns"],
    ]
    lines += [table(["item", "value"], rows), ""]

    lines += ["Sizes used (um)", ""]
    rows = [
        ["DAC unit", size(DAC_UNIT), f"{REFERENCE_UNITS} diode units, {CODE8_UNITS} at code 8"],
        ["DAC switch", size(DAC_SWITCH), "two in series a bit, gated at vddl, drop neglected"],
        ["inverter 1 nMOS", size(INV1_NMOS), ""],
        ["inverter 1 pMOS", size(INV1_PMOS), ""],
        ["reset nMOS", size(RESET_NMOS), ""],
        ["reset enable", size(ENABLE_NMOS), f"{ENABLE_COUNT} in series"],
        ["Cf", f"{CF_SIDE:g} x {CF_SIDE:g}", "cap_cmim"],
    ]
    lines += [table(["device", "W/L", "note"], rows), ""]
    lines.append(f"Corners: tt {typical.vdd:.2f} V {typical.temp:g} C, slow {slow.vdd:.2f} V {slow.temp:g} C, "
                 f"fast {fast.vdd:.2f} V {fast.temp:g} C.")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m capspyk.budget")
    parser.add_argument("--out", default=str(ROOT / "build" / "budget"), help="folder for the bench runs")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    options = parser.parse_args(arguments)

    try:
        corners = read_corners()
        out = Path(options.out).resolve()
        devices = {name: simulate("devices", name, out / name, options.reuse) for name in CORNERS}
        dac_runs = {name: simulate("dac", name, out / f"dac-{name}", options.reuse) for name in ("slow", "fast")}
        error = rate_error(devices, dac_runs["fast"], corners)
        window = windows(devices, dac_runs, corners)
    except BudgetError as problem:
        print(f"capspyk.budget: error: {problem}", file=sys.stderr)
        return 1
    print(report(error, window, corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
