import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from capspyk import measure
from capspyk.measure import MeasureError

CONFIG = "signoff/capspyk.toml"
BENCH = "span"
OUT = Path("build/crossings")
SIMULATION_TIMEOUT = 1800

# name: locked corner to start from, and what changes
CROSSINGS = {
    "ss_cap_bcs": ("slow", {"cap": "cap_bcs"}),
    "ff_cap_wcs": ("fast", {"cap": "cap_wcs"}),
    "ff_70c_0v30": ("fast", {"vdd": 0.30}),
    "ss_0c_vddl_1v32": ("slow", {"vddl": 1.32}),
}

# fast conditions, stated in full so that each copy says where it runs
FAST = {"process": "ff", "temp": 70, "vdd": 0.40, "vddl": 1.32}

MISMATCH = "mismatch_fast_code1"
SEEDS = 30

# code 1 at fast has a period near 15 us, and the mismatch deck sizes its window from the third
# to fifth cycles of its first run; 200 us holds the whole window of a 15 us neuron in that run
CODE1_SEARCH = 200e-6

CODE0 = {"code0_sf": "sf", "code0_fs": "fs"}
CODE0_LENGTH = 2e-3
PARK_TAIL = 0.5e-3
MARGIN_BUDGET_MV = 100

NAMES = [*CROSSINGS, MISMATCH, *CODE0]

# key: pattern, replacement, number of lines it must change (None: one or more)
RULES = {
    "cap": (r"(cornerCAP\.lib )cap_\w+", r"\g<1>{}", None),
    "vdd": (r"^\.param vdd=\S+", ".param vdd={}", None),
    "vddl": (r"^\.param vddl=\S+", ".param vddl={}", None),
    "process": (r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+mos_)[a-z]{2}(?![a-z])", r"\g<1>{}", 2),
    "temp": (r"^\.temp\s+\S+", ".temp {}", 1),
    "seed": (r"^(\.option\b.*?\bseed=)\d+", r"\g<1>{}", 1),
    "code": (r"^(\s*alterparam\s+code\s*=\s*)\S+", r"\g<1>{}", 1),
    "length": (r"^(\s*tran\s+\S+\s+)\S+", r"\g<1>{}", 1),
}

LOCAL_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)", re.M | re.I)
MISMATCH_MODELS = re.compile(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_[a-z]{2}_mismatch\s*$", re.M)

BASES = {}


class CrossingError(Exception):
    pass


def describe(error):
    if isinstance(error, (CrossingError, MeasureError)):
        return str(error)
    return f"{type(error).__name__}: {error}"


def format_figures(figures):
    return ", ".join(f"{name} = {measure.format_figure(value)}" for name, value in figures.items())


# decks as signoff writes them

def base_deck(corner, bench=BENCH, samples=None):
    # signoff writes the deck at the nearest locked corner, once a corner, and each crossing
    # changes a copy of it, because the locked corners cannot be extended
    key = (bench, corner, samples)
    if key in BASES:
        return BASES[key]
    folder = OUT / f"base_{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    if samples is not None:
        command += ["--samples", str(samples)]
    try:
        written = subprocess.run(command, check=False, capture_output=True, text=True)
    except FileNotFoundError:
        raise CrossingError("signoff: command not found") from None

    # signoff refuses an --out folder that holds files of others, so its log sits beside it
    log = OUT / f"base_{bench}_{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(written.stdout + written.stderr)
    decks = sorted((folder / "spec" / bench).glob("*/run.sp"))
    expected = samples or 1
    if len(decks) != expected:
        raise CrossingError(f"{folder}: signoff wrote {len(decks)} decks of {bench} at {corner}, {expected} expected "
                            f"(see {log})")
    BASES[key] = folder, decks[0]
    return BASES[key]


def change(text, changes):
    for key, value in changes.items():
        pattern, replacement, expected = RULES[key]
        text, count = re.subn(pattern, replacement.format(value), text, flags=re.M)
        if count == 0:
            raise CrossingError(f"{key}: no line of the deck sets it")
        if expected is not None and count != expected:
            raise CrossingError(f"{key}: {count} lines of the deck set it, {expected} expected")
    return text


def widen_search(text, length):
    # the deck runs a second time only when its window outlasts the first run, so the first
    # run's length and the test against it change together
    first = re.search(r"^(\s*tran\s+\S+\s+)(\S+)", text, re.M)
    if first is None:
        raise CrossingError("no tran line in the deck")
    old, new = first[2], f"{length:g}"
    text = text[:first.start(2)] + new + text[first.end(2):]
    text, count = re.subn(rf"(\btstop\s*>\s*){re.escape(old)}(?!\S)", rf"\g<1>{new}", text)
    if count != 1:
        raise CrossingError(f"{count} lines of the deck test tstop against the first run's {old}, 1 expected")
    return text


def code1_deck(text, seed):
    if not MISMATCH_MODELS.search(text):
        raise CrossingError("the deck has no mismatch section in its cornerMOSlv.lib line")
    text = change(text, {**FAST, "seed": seed, "code": 1})
    text = widen_search(text, CODE1_SEARCH)
    return re.sub(r'(echo\s+"error: code )\d+( gave .* in )\S+ us', rf"\g<1>1\g<2>{CODE1_SEARCH * 1e6:g} us", text)


def write_outb(text):
    # the span bench writes no outb, which the trip point needs
    if not re.search(r"^\s*wrdata\s", text, re.M):
        raise CrossingError("no wrdata line in the deck")
    return re.sub(r"^([ \t]*)wrdata[ \t]+(\S+)[ \t]+(?!.*\boutb\b)(.*)$",
                  r"\g<1>let outb = v(xdut.outb)\n\g<1>wrdata \g<2> outb \g<3>", text, flags=re.M)


def one_thread(text):
    lines = [line for line in text.splitlines() if not re.match(r"\s*set\s+num_threads\b", line)]
    return "\n".join(["set num_threads=1", *lines]) + "\n"


def log_reason(log):
    for line in log.splitlines():
        if "error" in line.lower():
            return line.strip()
    return None


# simulation

def simulate(name, work, text, folder, deck):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "run.sp").write_text(text)
    for included in LOCAL_INCLUDE.findall(text):
        if Path(included).is_absolute():
            continue
        source = deck.parent / included
        if not source.is_file():
            raise CrossingError(f"{source}: the deck includes it, but signoff wrote no such file")
        (work / included).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, work / included)
    spiceinit = folder / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise CrossingError(f"{spiceinit}: signoff wrote no ngspice start-up file")
    (work / ".spiceinit").write_text(one_thread(spiceinit.read_text()))

    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                                    timeout=SIMULATION_TIMEOUT, env=environment)
    except FileNotFoundError:
        raise CrossingError("ngspice: command not found") from None
    except subprocess.TimeoutExpired:
        raise CrossingError(f"{name}: ngspice ran longer than {SIMULATION_TIMEOUT} s in {work}") from None
    log = simulation.stdout + simulation.stderr
    (work / "run.log").write_text(log)
    if simulation.returncode != 0:
        reason = log_reason(log)
        detail = f" ({reason})" if reason else ""
        raise CrossingError(f"{name}: ngspice exited with {simulation.returncode}{detail}, see {work / 'run.log'}")


def run(name, corner, changes):
    folder, deck = base_deck(corner)
    work = OUT / name
    simulate(name, work, change(deck.read_text(), changes), folder, deck)
    measured = subprocess.run([sys.executable, "-m", "capspyk.measure", BENCH, str(work)],
                              capture_output=True, text=True)
    if measured.returncode != 0:
        raise CrossingError(f"{name}: {measured.stderr.strip()}")
    return measured.stdout


# figures

def sigma_over_mean(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"sigma over mean needs at least 2 values, got {values.size}")
    if not np.isfinite(values).all():
        raise MeasureError("sigma over mean of values that are not all finite")
    mean = values.mean()
    if mean <= 0:
        raise MeasureError(f"sigma over mean of values whose mean is {mean:.4g}")

    # sample sigma, as the mismatch row states it over its seeds
    return values.std(ddof=1) / mean


def parked_level(wave, span=PARK_TAIL):
    if wave.end - wave.start < span:
        raise MeasureError(f"{wave.source}: the run lasts {(wave.end - wave.start) * 1e6:.4g} us, "
                           f"shorter than the {span * 1e6:.4g} us over which mem is averaged")
    tail = wave.since(wave.end - span)
    mem = tail["mem"]
    level = measure.integrate(tail.time, mem, tail.start, tail.end) / span
    return level, mem[-1] - mem[0]


def number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def margin_mv(trip_mv, parked_mv):
    return number("trip point", trip_mv) - number("parked mem", parked_mv)


def code1_figures(directory):
    wave = measure.load_run(directory / "wave.txt", measure.read_window(directory))
    cycles = measure.cycle_times(wave)
    spans = measure.intervals(wave, cycles)
    return {"rate1_khz": measure.rate(cycles) / 1e3,
            "irregularity_pct": measure.irregularity(spans),
            "pulse_errors": measure.check_spikes(wave, cycles).errors}


def idle_figures(directory):
    wave = measure.read_wave(directory / "wave.txt")
    level, drift = parked_level(wave)
    return {"mem_parked_mv": level * 1e3, "mem_drift_mv": drift * 1e3, "cycles": len(measure.cycle_times(wave))}


def trip_figures(directory):
    wave = measure.load_run(directory / "wave_c1.txt", measure.read_window(directory, "t0_c1"))
    cycles = measure.cycle_times(wave)
    measure.intervals(wave, cycles)
    return {"vtrip_c1_mv": measure.ramp_terms(wave, cycles, 1)["vtrip_c1_mv"],
            "rate1_khz": measure.rate(cycles) / 1e3}


# crossings

def run_span_crossing(name):
    corner, changes = CROSSINGS[name]
    settings = ", ".join(f"{key} {value}" for key, value in changes.items())
    try:
        figures = run(name, corner, changes)
    except Exception as error:
        print(f"{name} ({corner} with {settings}): error: {describe(error)}", flush=True)
        return False
    line = ", ".join(figures.split("\n")).strip(", ")
    print(f"{name} ({corner} with {settings}): {line}", flush=True)
    return True


def run_mismatch(seeds):
    label = f"{MISMATCH} (fast with code 1, seeds 1 to {seeds})"
    try:
        # signoff draws two samples at least, and each copy sets its own seed
        folder, deck = base_deck("fast", "mismatch", samples=2)
        text = deck.read_text()
    except Exception as error:
        print(f"{label}: error: {describe(error)}", flush=True)
        return False

    # a seed that fails is kept with its reason, never left out of the count
    measured, failed = {}, {}
    for seed in range(1, seeds + 1):
        try:
            work = OUT / MISMATCH / f"seed_{seed}"
            simulate("code 1 run", work, code1_deck(text, seed), folder, deck)
            measured[seed] = code1_figures(work)
        except Exception as error:
            failed[seed] = describe(error)
            print(f"{label}: seed {seed}: failed: {failed[seed]}", flush=True)
            continue
        print(f"{label}: seed {seed}: {format_figures(measured[seed])}", flush=True)

    rates = {seed: figures["rate1_khz"] for seed, figures in measured.items()}
    try:
        spread = sigma_over_mean(list(rates.values()))
    except MeasureError as error:
        print(f"{label}: error: {len(rates)} of {seeds} seeds measured: {error}", flush=True)
        return False
    slowest = min(rates, key=rates.get)
    summary = {"mean_khz": float(np.mean(list(rates.values()))), "sigma_over_mean": spread,
               "min_khz": rates[slowest], "min_seed": slowest,
               "irregularity_max_pct": max(figures["irregularity_pct"] for figures in measured.values()),
               "pulse_errors": sum(figures["pulse_errors"] for figures in measured.values()),
               "failed": len(failed)}
    print(f"{label}: over {len(rates)} seeds: {format_figures(summary)}", flush=True)
    for seed, reason in failed.items():
        print(f"{label}: error: seed {seed} failed: {reason}", flush=True)
    return not failed


def run_code0(name, length):
    changes = {**FAST, "process": CODE0[name]}
    settings = ", ".join(f"{key} {value}" for key, value in changes.items())
    label = f"{name} (fast with {settings}, code 0 over {length * 1e3:g} ms)"
    figures = {}
    try:
        folder, deck = base_deck("fast", "idle")
        work = OUT / name / "idle"
        simulate("idle run", work, change(deck.read_text(), {**changes, "length": f"{length:g}"}), folder, deck)
        figures.update(idle_figures(work))

        # the trip point comes from a code 1 run at the same process and conditions
        folder, deck = base_deck("fast", "span")
        work = OUT / name / "trip"
        simulate("trip run", work, write_outb(change(deck.read_text(), changes)), folder, deck)
        figures.update(trip_figures(work))
        figures["margin_mv"] = margin_mv(figures["vtrip_c1_mv"], figures["mem_parked_mv"])
    except Exception as error:
        known = f"{format_figures(figures)}, " if figures else ""
        print(f"{label}: {known}error: {describe(error)}", flush=True)
        return False
    print(f"{label}: {format_figures(figures)} (budget: margin {MARGIN_BUDGET_MV} mV or more, no cycles)",
          flush=True)
    return True


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m capspyk.crossings",
                                     description="Crossings of the specification's ranges outside the locked corners.")
    parser.add_argument("names", nargs="*", metavar="CROSSING", help=f"any of {' '.join(NAMES)} (default: all)")
    parser.add_argument("--seeds", type=int, default=SEEDS,
                        help=f"{MISMATCH} runs seeds 1 to SEEDS (default {SEEDS})")
    parser.add_argument("--code0-ms", type=float, default=CODE0_LENGTH * 1e3,
                        help=f"length of the code 0 runs in ms (default {CODE0_LENGTH * 1e3:g})")
    options = parser.parse_args(sys.argv[1:] if arguments is None else arguments)
    names = options.names or NAMES
    for name in names:
        if name not in NAMES:
            print(f"{name}: unknown crossing (known: {' '.join(NAMES)})", file=sys.stderr)
            return 2
    if options.seeds < 2:
        print(f"--seeds {options.seeds}: sigma over mean needs at least 2 seeds", file=sys.stderr)
        return 2
    length = options.code0_ms * 1e-3
    if not length > PARK_TAIL:
        print(f"--code0-ms {options.code0_ms:g}: the run must outlast the {PARK_TAIL * 1e3:g} ms "
              f"over which mem is averaged", file=sys.stderr)
        return 2

    failed = 0
    for name in names:
        if name in CROSSINGS:
            done = run_span_crossing(name)
        elif name == MISMATCH:
            done = run_mismatch(options.seeds)
        else:
            done = run_code0(name, length)
        failed += not done
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
