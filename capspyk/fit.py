import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from capspyk import measure
from capspyk.measure import MeasureError
from capspyk.model import FULL_SCALE, Blocks, Core, Dac, ModelError, check_blocks, rate, write_blocks

COMPARED_CODES = (1, 8, 15)
BIT_CODES = (1, 2, 4, 8)

# core runs: test currents as multiples of the dac unit at mem 0.1 v
CORE_MULTIPLES = (1, 4, 15)
UNIT_AT_MV = 100
CORE_CYCLES = 10
CORE_SETTLE_CYCLES = 2

# mem sweep of the dac run, volts
SWEEP_LOW = -0.05
SWEEP_STEP = 0.0025
SWEEP_HEADROOM = 0.05

# whole-ip runs: windows as in the codes bench, lengthened up to twice for a neuron slower than the model
SETTLE_PER_CODE = 400e-6
WINDOW_CYCLES = 10
WINDOW_SPARE = 1.2
RETRIES = 3
LONGEST_RUN = 4e-3

# a neuron far slower than the model leaves too few cycles in its first window, and with fewer
# than three cycles the settle check reads single samples of iref, which membrane edges disturb
SLOWER_THAN_MODEL = ("intervals", "not steady", "not settled")

AC_FREQUENCY = 1e6
BLOCKS_FILE = "blocks.json"
SIMULATION_TIMEOUT = 1800

INNER_NETS = ("mem", "out", "outb", "outn", "level", "foot")
OPEN_CELL = "capspyk_open"

LIB_LINE = re.compile(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib\s+mos_(\w+)", re.M)
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)", re.M)
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)", re.M)


class OperatingPointError(ModelError):
    pass


# netlists and decks

@dataclass
class Setup:
    header: Path
    netlist: Path
    directory: Path

    def text(self):
        try:
            return self.netlist.read_text()
        except OSError as error:
            raise ModelError(f"{self.netlist}: unreadable ({error})") from None

    def conditions(self):
        try:
            header = self.header.read_text()
        except OSError as error:
            raise ModelError(f"{self.header}: unreadable ({error})") from None
        params = dict(PARAM_LINE.findall(header))
        temp = TEMP_LINE.search(header)
        lib = LIB_LINE.search(header)
        if "vdd" not in params or "vddl" not in params or not temp or not lib:
            raise ModelError(f"{self.header}: no .param vdd, .param vddl, .temp or lv model line")
        return {"vdd": float(params["vdd"]), "vddl": float(params["vddl"]), "temp": float(temp[1]),
                "process": lib[2], "spice": Path(lib[1])}


def open_cell(text):
    # a copy of the ip's subcircuit with its inner nets on ports, so that a block bench can hold
    # or drive one block while the others are in place
    match = re.search(r"^\.subckt\s+capspyk\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not match:
        raise ModelError("netlist: no subcircuit capspyk")
    ports, body = match[1].split(), match[2]
    missing = [net for net in INNER_NETS if not re.search(rf"(?<![\w.]){net}(?![\w.])", body)]
    if missing:
        raise ModelError(f"netlist: no net {', '.join(missing)} in the subcircuit capspyk")
    return f".subckt {OPEN_CELL} {' '.join(ports + list(INNER_NETS))}\n{body}.ends {OPEN_CELL}\n"


def inner_net(text, block, net):
    # the schematic keeps the blocks as subcircuits, the extracted netlist is flat with joined names
    if re.search(rf"^\.subckt\s+capspyk_{block}\b", text, re.M | re.I):
        return f"xdut.x{block}.{net}"
    flat = f"x{block}_{net}"
    return f"xdut.{flat}" if re.search(rf"(?<![\w.]){flat}(?![\w.])", text) else None


NODESETS = [
    ("core", "boost", "{vdd}"), ("core", "hold", "0"), ("core", "reset1", "0"), ("core", "reset2", "0"),
    ("core", "reset3", "0"), ("core", "enable0", "0"), ("core", "enable1", "0"), ("core", "enable2", "0"),
    ("core", "enable3", "0"), ("core", "up1", "{vddl}"), ("core", "up2", "{vddl}"), ("core", "up3", "{vddl/2}"),
    ("core", "up4", "{vddl}"), ("core", "latch", "0"), ("core", "o1", "0"),
    ("ls", "mirror", "{vddl}"), ("ls", "diode", "{vddl-0.3}"), ("ls", "stack", "0"),
    ("dac", "source0", "{vdd/2}"), ("dac", "source1", "{vdd/2}"), ("dac", "source2", "{vdd/2}"),
    ("dac", "source3", "{vdd/2}"), ("dac", "mid0", "{vdd}"), ("dac", "mid1", "{vdd}"), ("dac", "mid2", "{vdd}"),
    ("dac", "mid3", "{vdd}"),
]


def fixture(setup, code=15, reference="sink", newton=False):
    text = setup.text()
    nodesets = [f".nodeset v({name})={value}" for block, net, value in NODESETS
                if (name := inner_net(text, block, net))]

    # the transient operating point holds the core at the bottom of a cycle, as in the benches;
    # with mem alone held it failed at some codes at tt and slow
    held = [".ic v(out)=0 v(outb)={vdd} v(outn)={vdd}"]
    for net in ("reset1", "o1", "hold"):
        if name := inner_net(text, "core", net):
            held.append(f".ic v({name})=0")
    nodesets += held
    if reference == "sink":
        # the reference as in the whole-ip benches: 1 na with 5 gohm and 1 pf
        reference_lines = [
            "viref iref iref_sink 0",
            "isink iref_sink 0 1n",
            "rsink iref_sink 0 5g",
            "csink iref_sink 0 1p",
        ]
    else:
        # the reference pin 0.2 v above vddn turns every dac unit off, so that a test current alone
        # charges mem. at vddn the units still leak about 11 pa into mem at tt.
        reference_lines = ["viref iref vddn 0.2"]
    return "\n".join([
        f".include {setup.header}",
        f".include {setup.netlist}",
        open_cell(text),
        ".option rshunt=1e13 itl1=500 gminsteps=20 srcsteps=20" + ("" if newton else " noopiter"),
        ".nodeset v(out)=0 v(outb)={vdd} v(outn)={vdd} v(level)=0 v(spike)=0",
        ".nodeset v(foot)={code > 0.5 ? 0 : vddl}",
        ".nodeset v(xdut.levelb)={vddl}",
        *nodesets,
        f".param code={code}",
        ".param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}",
        ".param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}",
        "vneuron neuron_source 0 {vdd}",
        "rneuron neuron_source vddn 1",
        "cneuron vddn 0 1p",
        "vlogic logic_source 0 {vddl}",
        "rlogic logic_source vddl 1",
        "clogic vddl 0 1p",
        *reference_lines,
        "vweight weight_supply 0 {vddl}",
        *[f"vbit{bit} bit{bit}_source 0 {{vddl*(1-bit{bit})}}" for bit in range(4)],
        *[f"rbit{bit} bit{bit}_source bit{bit}_in 1k" for bit in range(4)],
        *[f"xweight{bit} w{bit} bit{bit}_in weight_supply 0 sg13g2_inv_1" for bit in range(4)],
        f"xdut iref w0 w1 w2 w3 spike vddn vddl 0 {' '.join(INNER_NETS)} {OPEN_CELL}",
        "cspike spike 0 2f",
        "vload_supply vddl load_supply 0",
        "xload load_out spike load_supply 0 sg13g2_buf_1",
        "vreceiver receiver_supply 0 {vddl}",
        "xreceiver receiver_out load_out receiver_supply 0 sg13g2_inv_1",
        "cload load_out 0 5f",
    ])


# out and outb held at their levels during the ramp, so that the core cannot fire while mem is held
HOLD = """vout out 0 dc 0 ac 0
voutb outb 0 dc {vdd} ac 0"""


def sweep_lines(low, top, name):
    # both sweeps start from mem at vss, where the operating point converges at every code
    return f"""dc vmem 0 {low} {-SWEEP_STEP}
let mem_down = v(mem)
let current_down = i(vmem)
wrdata {name}_down.txt mem_down current_down
dc vmem 0 {top:.4f} {SWEEP_STEP}
let mem_up = v(mem)
let current_up = i(vmem)
wrdata {name}_up.txt mem_up current_up"""


def dac_deck(setup, top):
    bits = " ".join(str(code) for code in BIT_CODES)
    return f"""capspyk model, dac run

{fixture(setup)}
vmem mem 0 0
{HOLD}

.control
set wr_singlescale
set wr_vecnames
foreach code 15 {bits}
  alterparam code = $code
  reset
  op
  let current = i(vmem)
  echo "i_c{{$code}} = $&current" >> dac_bits.txt
end
alterparam code = 15
reset
{sweep_lines(SWEEP_LOW, top, "dac")}
.endc
.end
"""


def leakage_deck(setup, top, name, code, reference, extra=""):
    return f"""capspyk model, {name} run

{fixture(setup, code, reference)}
vmem mem 0 0
{HOLD}
{extra}

.control
set wr_singlescale
set wr_vecnames
{sweep_lines(SWEEP_LOW, top, name)}
.endc
.end
"""


def coupling_deck(setup):
    # out and outb are held at their levels during the ramp, so that the ac current into out is
    # the charge that the fall of out pushes into mem
    return f"""capspyk model, coupling run

{fixture(setup)}
vmem mem 0 dc 0 ac 1
{HOLD}

.control
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let coupling = imag(i(vout))/(2*pi*{AC_FREQUENCY:g})
let total = -imag(i(vmem))/(2*pi*{AC_FREQUENCY:g})
echo "c_f = $&coupling" > coupling.txt
echo "c_mem_ac = $&total" >> coupling.txt
.endc
.end
"""


def core_deck(setup, current, stop, name, newton):
    return f"""capspyk model, core run

{fixture(setup, reference="off", newton=newton)}
.ic v(mem)=0
itest vddn mem {current:.6g}

.control
set wr_singlescale
set wr_vecnames
tran 10n {stop:.6g} 0 10n
let mem = v(mem)
let out = v(out)
let outb = v(outb)
let level = v(level)
let spike = v(spike)
let vddn = v(vddn)
let vddl = v(vddl)
wrdata {name} mem out outb level spike vddn vddl
.endc
.end
"""


def ip_deck(setup, code, stop, name, newton):
    return f"""capspyk model, whole ip at code {code}

{fixture(setup, code, newton=newton)}
.ic v(mem)=0

.control
set wr_singlescale
set wr_vecnames
tran 10n {stop:.6g} 0 10n
let mem = v(mem)
let out = v(out)
let outb = v(outb)
let spike = v(spike)
let vddn = v(vddn)
let vddl = v(vddl)
let iref = i(viref)
wrdata {name} mem out outb spike vddn vddl iref
.endc
.end
"""


# running ngspice

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""

OPERATING_POINT = re.compile(r"operating point could not be simulated", re.I)
LOG_ERROR = re.compile(r"^.*(?:\berror\b|timestep too small|singular matrix|no such vector|line, ignored).*$", re.I | re.M)


def simulate_transient(setup, name, deck, outputs):
    # gmin stepping from the first guess (noopiter) finds most operating points, and plain newton
    # the few that it misses, so a failed operating point is taken once more without it
    try:
        simulate(setup, name, deck(False), outputs)
    except OperatingPointError:
        simulate(setup, name, deck(True), outputs)


def simulate(setup, name, deck, outputs):
    directory = setup.directory
    directory.mkdir(parents=True, exist_ok=True)
    spice = setup.conditions()["spice"]
    osdi = sorted((spice / "osdi").glob("*.osdi"))
    if not osdi:
        raise ModelError(f"{spice / 'osdi'}: no compiled device models")
    (directory / ".spiceinit").write_text(SPICEINIT + "".join(f"osdi {path}\n" for path in osdi))
    for output in outputs:
        (directory / output).unlink(missing_ok=True)
    path = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=directory,
                                capture_output=True, text=True, timeout=SIMULATION_TIMEOUT)
    except FileNotFoundError:
        raise ModelError("ngspice: not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{path}: no result in {SIMULATION_TIMEOUT} s") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    found = LOG_ERROR.search(text)
    if result.returncode != 0 or found:
        reason = found[0].strip() if found else f"ngspice exit {result.returncode}"
        failure = OperatingPointError if OPERATING_POINT.search(text) else ModelError
        raise failure(f"{path}: simulation failed ({reason}), see {log}")
    for output in outputs:
        if not (directory / output).exists():
            raise ModelError(f"{path}: no {output} written, see {log}")


def read_table(path, columns, axis="time"):
    try:
        wave = measure.read_wave(path, axis)
        return [wave[column] for column in columns]
    except MeasureError as error:
        raise ModelError(str(error)) from None


def read_values(path, names):
    try:
        entries = measure.read_assignments(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    missing = [name for name in names if name not in entries]
    if missing:
        raise ModelError(f"{path}: no line for {', '.join(missing)}")
    return entries


# measuring the block runs

def measure_core(path, test_current, vddn):
    wave = read_wave(path)
    time, mem, out, outb, level, spike, vddl = (wave[name] for name in
                                               ("time", "mem", "out", "outb", "level", "spike", "vddl"))
    half = vddn / 2
    rises = measure.crossings(time, out, half, rising=True)
    if rises.size < CORE_SETTLE_CYCLES + 4:
        raise ModelError(f"{path}: {rises.size} membrane cycles at {test_current * 1e9:.4g} na, "
                         f"at least {CORE_SETTLE_CYCLES + 4} needed")
    start, stop = rises[CORE_SETTLE_CYCLES], rises[-1]
    trips = measure.crossings(time, outb, half, rising=False)
    falls = measure.crossings(time, out, half, rising=False)
    levels = measure.crossings(time, level, vddl.mean() / 2, rising=True)
    spikes = measure.pulse_spans(time, spike, vddl.mean() / 2)
    trips = trips[(trips >= start) & (trips <= stop)]
    falls = falls[(falls > start) & (falls < stop)]
    rises = rises[(rises >= start) & (rises <= stop)]

    v_trip = float(np.interp(trips, time, mem).mean())
    v_reset = float(np.interp(falls, time, mem).mean())
    lows, slopes, spans = [], [], []
    for fall in falls:
        following = trips[trips > fall]
        if not following.size:
            continue
        inside = (time > fall) & (time < following[0])
        values, moments = mem[inside], time[inside]
        bottom = int(np.argmin(values))
        low = values[bottom]
        height = v_trip - low
        marks = [measure.crossings(moments[bottom:], values[bottom:], low + share * height, rising=True)
                 for share in (measure.RAMP_LOW, measure.RAMP_HIGH)]
        if not marks[0].size or not marks[1].size:
            raise ModelError(f"{path}: no clean ramp after {fall * 1e6:.4g} us")
        lows.append(low)
        slopes.append((measure.RAMP_HIGH - measure.RAMP_LOW) * height / (marks[1][-1] - marks[0][-1]))
        spans.append((low + measure.RAMP_LOW * height, low + measure.RAMP_HIGH * height))
    if len(slopes) < 3:
        raise ModelError(f"{path}: {len(slopes)} ramps at {test_current * 1e9:.4g} na, at least 3 needed")
    delays = [levels[levels > rise][0] - rise for rise in rises if (levels > rise).any()]
    widths = [fall - rise for rise, fall in spikes if fall is not None and start < rise < stop]
    if not delays or not widths:
        raise ModelError(f"{path}: no level shifter edge or spike pulse in the window")
    return {"v_trip": v_trip, "v_reset": v_reset, "v_low": float(np.mean(lows)), "slope": float(np.mean(slopes)),
            "slope_span": tuple(np.mean(spans, axis=0)), "cycle": (rises[-1] - rises[0]) / (rises.size - 1),
            "ls_delay": float(np.mean(delays)), "spike_width": float(np.mean(widths))}


def read_wave(path):
    try:
        return measure.read_wave(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def measure_ip(path, t0):
    try:
        wave = measure.load_run(path, t0)
        cycles = measure.cycle_times(wave)
        measure.intervals(wave, cycles)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return measure.rate(cycles)


# fitting the blocks at one corner

def read_sweep(directory, name):
    down = read_table(directory / f"{name}_down.txt", ("mem_down", "current_down"), "v-sweep")
    up = read_table(directory / f"{name}_up.txt", ("mem_up", "current_up"), "v-sweep")
    mem = np.concatenate((down[0][:0:-1], up[0]))
    current = np.concatenate((down[1][:0:-1], up[1]))
    if mem.size < 3 or np.any(np.diff(mem) <= 0):
        raise ModelError(f"{directory}: the {name} sweep of mem is not in order")
    return mem, current


def fit_dac(setup, vdd):
    top = vdd - SWEEP_HEADROOM
    directory = setup.directory
    simulate(setup, "dac", dac_deck(setup, top), ["dac_bits.txt", "dac_down.txt", "dac_up.txt"])

    # code 0 opens every bit, and foot held at vss keeps the core as it is during a ramp
    simulate(setup, "open", leakage_deck(setup, top, "open", 0, "sink", "vfoot foot 0 0"),
             ["open_down.txt", "open_up.txt"])
    simulate(setup, "off", leakage_deck(setup, top, "off", 15, "off"), ["off_down.txt", "off_up.txt"])
    sweeps = [read_sweep(directory, name) for name in ("dac", "open", "off")]
    mem = sweeps[0][0]
    if any(sweep[0].shape != mem.shape or not np.allclose(mem, sweep[0]) for sweep in sweeps):
        raise ModelError(f"{directory}: the dac, open and off sweeps do not share their mem points")
    names = [f"i_c{code}" for code in (15, *BIT_CODES)]
    bits = read_values(directory / "dac_bits.txt", names)
    return Dac(mem, *(sweep[1] for sweep in sweeps), {int(name[3:]): bits[name] for name in names})


def fit_coupling(setup):
    simulate(setup, "coupling", coupling_deck(setup), ["coupling.txt"])
    values = read_values(setup.directory / "coupling.txt", ["c_f", "c_mem_ac"])
    if values["c_f"] <= 0 or values["c_mem_ac"] <= 0:
        raise ModelError(f"{setup.directory / 'coupling.txt'}: capacitance not positive")
    return values["c_f"], values["c_mem_ac"]


def run_core(setup, current, guess):
    name = f"core_{current * 1e12:.0f}pa"
    cycles = CORE_SETTLE_CYCLES + CORE_CYCLES + 1
    stop = cycles * guess
    for _ in range(RETRIES):
        simulate_transient(setup, name, lambda newton: core_deck(setup, current, stop, f"{name}.txt", newton),
                           [f"{name}.txt"])
        try:
            return measure_core(setup.directory / f"{name}.txt", current, setup.conditions()["vdd"])
        except ModelError as error:
            if "membrane cycles" not in str(error) or stop * 4 > LONGEST_RUN:
                raise
            stop *= 4
    raise ModelError(f"{name}: too few cycles in {stop * 1e6:.4g} us")


def fit_blocks(setup):
    vdd = setup.conditions()["vdd"]
    dac = fit_dac(setup, vdd)
    c_f, c_mem_ac = fit_coupling(setup)
    unit = float(dac.on_unit(UNIT_AT_MV / 1000))
    if unit <= 0:
        raise ModelError(f"{setup.directory}: the dac unit is not positive ({unit:.4g} a)")
    tests = [multiple * unit for multiple in CORE_MULTIPLES]
    runs = [run_core(setup, test, c_mem_ac * vdd / test) for test in tests]

    # in a core run the test current and what the unpowered dac and the core leak charge mem
    charging = [lambda mem, test=test: test + dac.at(dac.core, mem) for test in tests]
    for run, flowing in zip(runs, charging):
        run["c_mem"] = float(np.mean(flowing(np.linspace(*run["slope_span"], 20)))) / run["slope"]
        run["current"] = float(flowing(run["v_trip"]))

    # one capacitance, from the middle run, and a trip that rises with the slope of the ramp
    c_mem = runs[len(runs) // 2]["c_mem"]
    currents = np.array([run["current"] for run in runs])
    trips = np.array([run["v_trip"] for run in runs])
    t_d, v_m = np.polyfit(currents / c_mem, trips, 1)
    v_reset = np.array([run["v_reset"] for run in runs])
    v_low = np.array([run["v_low"] for run in runs])
    core = Core(vddn=vdd, c_mem=c_mem, c_f=c_f, v_m=float(v_m), t_d=float(t_d), currents=currents,
                v_reset=v_reset, returned=1 - c_mem * (v_reset - v_low) / (c_f * vdd),
                overheads=np.zeros(len(runs)), ls_delays=np.array([run["ls_delay"] for run in runs]),
                spike_widths=np.array([run["spike_width"] for run in runs]))

    # the overhead is what is left of each core run's cycle after the model's ramp
    core.overheads = np.array([run["cycle"] - core.ramp(flowing)[0] for run, flowing in zip(runs, charging)])
    blocks = Blocks(dac, core)
    check_blocks(blocks)
    return blocks, runs


# the whole ip at the compared codes

def run_ip(setup, code, estimate):
    name = f"ip_c{code}"
    t0 = max(3 * estimate, SETTLE_PER_CODE / code)
    stop = t0 + WINDOW_SPARE * WINDOW_CYCLES * estimate
    for attempt in range(RETRIES):
        simulate_transient(setup, name, lambda newton: ip_deck(setup, code, stop, f"{name}.txt", newton),
                           [f"{name}.txt"])
        try:
            return measure_ip(setup.directory / f"{name}.txt", t0)
        except ModelError as error:
            # a neuron slower than the model needs a longer window, anything else is a failure
            text = str(error)
            if attempt == RETRIES - 1 or not any(sign in text for sign in SLOWER_THAN_MODEL):
                raise
            stop = t0 + 4 * (stop - t0)
            if stop > LONGEST_RUN:
                raise
    raise ModelError(f"{name}: no rate")


def compare(setup):
    blocks, runs = fit_blocks(setup)
    write_blocks(setup.directory / BLOCKS_FILE, blocks)
    figures = describe(blocks, runs)
    errors = []
    for code in COMPARED_CODES:
        predicted = rate(blocks, code)
        if not predicted > 0:
            raise ModelError(f"the model gives no rate at code {code}")
        measured = run_ip(setup, code, 1 / predicted)
        error = (predicted / measured - 1) * 100
        errors.append(abs(error))
        figures.update({f"model_c{code}_khz": predicted / 1e3, f"ip_c{code}_khz": measured / 1e3,
                        f"err_c{code}_pct": error})
    figures["rate_err_max_pct"] = max(errors)
    return figures


def describe(blocks, runs):
    dac, core = blocks.dac, blocks.core
    mem = UNIT_AT_MV / 1000
    figures = {
        "on_unit_pa": float(dac.on_unit(mem)) * 1e12,
        "open_unit_pa": float(dac.open_unit(mem)) * 1e12,
        "core_leak_pa": float(dac.at(dac.core, mem)) * 1e12,
        "c_mem_ff": core.c_mem * 1e15,
        "c_f_ff": core.c_f * 1e15,
        "v_m_mv": core.v_m * 1e3,
        "t_d_ns": core.t_d * 1e9,
    }
    for multiple, run, current, overhead, returned in zip(CORE_MULTIPLES, runs, core.currents, core.overheads,
                                                          core.returned):
        figures.update({
            f"u{multiple}_current_pa": current * 1e12,
            f"u{multiple}_v_trip_mv": run["v_trip"] * 1e3,
            f"u{multiple}_v_reset_mv": run["v_reset"] * 1e3,
            f"u{multiple}_v_low_mv": run["v_low"] * 1e3,
            f"u{multiple}_c_mem_ff": run["c_mem"] * 1e15,
            f"u{multiple}_returned_pct": returned * 100,
            f"u{multiple}_q_fc": core.charge(current) * 1e15,
            f"u{multiple}_overhead_ns": overhead * 1e9,
            f"u{multiple}_ls_delay_ns": run["ls_delay"] * 1e9,
            f"u{multiple}_spike_width_ns": run["spike_width"] * 1e9,
        })
    for code in BIT_CODES:
        figures[f"dac_c{code}_pct"] = (dac.bits[code] / (dac.bits[15] * code / FULL_SCALE) - 1) * 100
    return figures


# command line

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m capspyk.fit")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="fit the blocks and compare with the whole ip at one corner")
    bench.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    bench.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    bench.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)

    try:
        if not options.header or not options.netlist or not options.dir:
            raise ModelError("no header, netlist or run folder (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
        setup = Setup(Path(options.header).resolve(), Path(options.netlist).resolve(), Path(options.dir).resolve())
        figures = compare(setup)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is {value}")
    except (ModelError, MeasureError) as error:
        print(f"capspyk.fit: error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
