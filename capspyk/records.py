import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from capspyk import fit, model
from capspyk.model import ModelError

CONFIG = "signoff/capspyk.toml"
OUT = Path("build/model")
BENCH_TIMEOUT = 3600

# locked corners: process, temperature, neuron supply
CORNERS = {"tt": ("tt", 27, 0.35), "slow": ("ss", 0, 0.30), "fast": ("ff", 70, 0.40)}
TEMPERATURES = (0, 27, 70)
SUPPLIES = (0.30, 0.35, 0.40)
CODES = range(1, 16)
SIGMA_CODES = (1, 8, 15)
SEEDS = range(1, 31)
SPREAD_MEM = 0.05

COLUMNS = ["kind", "process", "temp_c", "vdd_v", "code", "value", "unit", "checked_by"]


# the transistor runs that check a record

def grid_check(temp, vdd, code):
    checks = []
    if temp == 27 and vdd == 0.35:
        checks.append("codes bench at tt (extracted)")
        if code in fit.COMPARED_CODES:
            checks.append("model bench at tt (extracted)")
    elif temp == 27 and code == 8:
        checks.append("supply bench at tt (extracted)")
    return "; ".join(checks) or "none"


def corner_check(corner, code):
    checks = [f"codes bench at {corner} (extracted)"]
    if code in fit.COMPARED_CODES:
        checks.append(f"model bench at {corner} (extracted)")
    return "; ".join(checks)


def sigma_check(code):
    return "mismatch bench at tt, 30 seeds (extracted)" if code == 8 else "none"


# headers

def change_header(text, temp=None, vdd=None, mismatch_seed=None):
    changes = []
    if temp is not None:
        changes.append((r"^\.temp\s+\S+", f".temp {temp:g}"))
    if vdd is not None:
        changes.append((r"^\.param vdd=\S+", f".param vdd={vdd:g}"))
    if mismatch_seed is not None:
        changes.append((r"^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_[a-z]{2})\s*$", r"\g<1>_mismatch"))
        changes.append((r"^(\.option\b.*?\bseed=)\d+", rf"\g<1>{mismatch_seed}"))
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise ModelError(f"header: {count} lines match '{pattern}', 1 expected")
    return text


def setup_from(base, name, **changes):
    directory = OUT / name
    directory.mkdir(parents=True, exist_ok=True)
    header = directory / "header.spice"
    header.write_text(change_header(base.header.read_text(), **changes))
    return fit.Setup(header.resolve(), base.netlist, (directory / "run").resolve())


# the model bench at each locked corner, through signoff

def corner_bench(corner):
    out = OUT / f"bench_{corner}"
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "1", "--out", str(out)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=BENCH_TIMEOUT)
    except FileNotFoundError:
        raise ModelError("signoff: command not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"model bench at {corner}: no result in {BENCH_TIMEOUT} s") from None
    (OUT / f"bench_{corner}.log").write_text(result.stdout + result.stderr)
    folder = out / "spec" / "model" / corner
    log = folder / "command.log"
    if result.returncode != 0 or not log.is_file():
        raise ModelError(f"model bench at {corner}: signoff exit {result.returncode}, see {OUT}/bench_{corner}.log")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match[1]] = float(match[2])
    if "rate_err_max_pct" not in figures:
        raise ModelError(f"model bench at {corner}: no rate_err_max_pct in {log}")
    setup = fit.Setup((folder / "header.spice").resolve(), (folder / "cells.spice").resolve(), folder.resolve())
    return setup, model.read_blocks(folder / fit.BLOCKS_FILE), figures


# spreads of the dac currents and of the trip of inverter 1

def spread_deck(setup):
    codes = " ".join(str(code) for code in SIGMA_CODES)
    top = setup.conditions()["vdd"] - fit.SWEEP_HEADROOM
    return f"""capspyk model, spread run

{fit.fixture(setup)}
vmem mem 0 {SPREAD_MEM}
vout out 0 0

.control
foreach code {codes}
  alterparam code = $code
  reset
  op
  let current = i(vmem)
  echo "i_c{{$code}} = $&current" >> spread.txt
end
dc vmem 0 {top:.4f} {fit.SWEEP_STEP}
meas dc trip when v(outb)={(top + fit.SWEEP_HEADROOM) / 2:.5f} fall=1
echo "trip = $&trip" >> spread.txt
.endc
.end
"""


def spread(base, seed):
    setup = setup_from(base, f"spread_{seed}", mismatch_seed=seed)
    fit.simulate(setup, "spread", spread_deck(setup), ["spread.txt"])
    names = [f"i_c{code}" for code in SIGMA_CODES] + ["trip"]
    return fit.read_values(setup.directory / "spread.txt", names)


# records

def grid_point(base, temp, vdd):
    setup = setup_from(base, f"grid_{temp}c_{vdd:.2f}v", temp=temp, vdd=vdd)
    blocks, _ = fit.fit_blocks(setup)
    return [["rate", "tt", temp, f"{vdd:.2f}", code, f"{model.rate(blocks, code) / 1e3:.6g}", "kHz",
             grid_check(temp, vdd, code)] for code in CODES]


def attempt(failures, name, work, *arguments):
    try:
        return work(*arguments)
    except ModelError as error:
        failures.append(f"{name}: {error}")
        return None


def write_records(jobs):
    OUT.mkdir(parents=True, exist_ok=True)
    failures, rows, checks, spreads_rows = [], [], [], []

    with ThreadPoolExecutor(jobs) as pool:
        benches = {corner: pool.submit(attempt, failures, f"model bench at {corner}", corner_bench, corner)
                   for corner in CORNERS}
        benches = {corner: future.result() for corner, future in benches.items()}
        for corner, result in benches.items():
            if result is None:
                continue
            _, blocks, figures = result
            process, temp, vdd = CORNERS[corner]
            rows += [["corner", process, temp, f"{vdd:.2f}", code, f"{model.rate(blocks, code) / 1e3:.6g}", "kHz",
                      corner_check(corner, code)] for code in CODES]
            checks += [[corner, code, figures[f"model_c{code}_khz"], figures[f"ip_c{code}_khz"],
                        figures[f"err_c{code}_pct"]] for code in fit.COMPARED_CODES]

        if benches["tt"] is None:
            failures.append("grid and spreads: not run, because the model bench at tt failed")
        else:
            base, blocks, _ = benches["tt"]
            grid = [pool.submit(attempt, failures, f"grid {temp} C {vdd:.2f} V", grid_point, base, temp, vdd)
                    for temp in TEMPERATURES for vdd in SUPPLIES if temp == 27 or vdd == 0.35]
            spreads = [pool.submit(attempt, failures, f"spread seed {seed}", spread, base, seed) for seed in SEEDS]
            for future in grid:
                rows += future.result() or []
            samples = [future.result() for future in spreads]
            samples = [sample for sample in samples if sample is not None]
            if len(samples) < 2:
                failures.append(f"spreads: {len(samples)} seeds gave figures, at least 2 needed")
            else:
                trip_sigma = float(np.std([sample["trip"] for sample in samples], ddof=1))
                for code in SIGMA_CODES:
                    currents = np.array([sample[f"i_c{code}"] for sample in samples])
                    current_sigma = float(np.std(currents, ddof=1) / np.mean(currents))
                    sigma = model.rate_sigma(blocks, code, current_sigma, trip_sigma)
                    rows.append(["sigma", "tt", 27, "0.35", code, f"{sigma * 100:.4g}", "%", sigma_check(code)])
                    spreads_rows.append([code, f"{current_sigma * 100:.4g}", f"{trip_sigma * 1e3:.4g}", len(samples),
                                         f"{sigma * 100:.4g}"])

    with open(OUT / "records.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    tables = {
        "checks.csv": (["corner", "code", "model_khz", "transistor_khz", "error_pct"], checks),
        "spreads.csv": (["code", "current_sigma_pct", "trip_sigma_mv", "seeds", "rate_sigma_pct"], spreads_rows),
    }
    for name, (header, table) in tables.items():
        with open(OUT / name, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(header)
            writer.writerows(table)
    (OUT / "failures.txt").write_text("".join(f"{line}\n" for line in failures) or "none\n")
    return rows, failures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m capspyk.records")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="simulations at a time")
    options = parser.parse_args(arguments)
    rows, failures = write_records(options.jobs)
    print(f"wrote {OUT / 'records.csv'} ({len(rows)} records), checks.csv, spreads.csv and failures.txt in {OUT}")
    for line in failures:
        print(f"failed: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
