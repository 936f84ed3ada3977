import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from capspyk import measure
from capspyk.measure import MeasureError

RUNS = Path("build/signoff/capspyk/spec")
RECORDS = Path("build/model/records.csv")
DOC = Path("doc")

CODES = range(1, 16)

# corner: process, temperature in C, vddn in V
CORNERS = {"tt": ("tt", 27, 0.35), "slow": ("ss", 0, 0.30), "fast": ("ff", 70, 0.40)}
TEMPERATURES = (0, 27, 70)
SUPPLIES = (0.30, 0.35, 0.40)
TYPICAL_TEMPERATURE = 27
TYPICAL_SUPPLY = 0.35

COLUMNS = ("kind", "process", "temp_c", "vdd_v", "code", "value", "unit", "checked_by")
KINDS = ("rate", "corner", "sigma")
RATE_UNIT = "kHz"

BENCH_SOURCE = "codes bench, extracted layout, corners tt/slow/fast"
MODEL_SOURCE = "model, block simulations on the extracted layout, tt"
FIGURE_SIZE = (6.4, 4.2)
DPI = 100


class PlotError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    kind: str
    process: str
    temp_c: float
    vdd_v: float
    code: int
    value: float
    unit: str
    checked_by: str


# model records

def read_records(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: missing file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: unreadable ({error})") from None

    reader = csv.reader(text.splitlines())
    rows = [(reader.line_num, [field.strip() for field in row]) for row in reader]
    rows = [(number, fields) for number, fields in rows if any(fields)]
    if not rows:
        raise PlotError(f"{path}: empty file")
    names = rows[0][1]
    if len(set(names)) != len(names):
        raise PlotError(f"{path}: repeated column name in the header")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise PlotError(f"{path}: no column '{missing[0]}' in the header '{','.join(names)}'")
    if len(rows) == 1:
        raise PlotError(f"{path}: header but no records")

    records, seen = [], {}
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: garbled line, {len(fields)} fields for {len(names)} columns")
        record = parse_record(f"{path}:{number}", dict(zip(names, fields)))
        key = (record.kind, record.process, record.temp_c, record.vdd_v, record.code)
        if key in seen:
            raise PlotError(f"{path}:{number}: repeats the record of line {seen[key]}")
        seen[key] = number
        records.append(record)
    return records


def parse_record(where, fields):
    kind = fields["kind"]
    if kind not in KINDS:
        raise PlotError(f"{where}: unknown kind '{kind}' (known: {' '.join(KINDS)})")
    try:
        code = int(fields["code"])
    except ValueError:
        raise PlotError(f"{where}: code is '{fields['code']}', not a whole number") from None
    if code not in range(16):
        raise PlotError(f"{where}: code {code} is outside 0 to 15")
    record = Record(kind, fields["process"], real(where, fields, "temp_c"), real(where, fields, "vdd_v"), code,
                    real(where, fields, "value"), fields["unit"], fields["checked_by"])

    if kind == "sigma":
        return record
    if record.unit != RATE_UNIT:
        raise PlotError(f"{where}: a {kind} record in '{record.unit}', {RATE_UNIT} expected")
    if record.value <= 0:
        raise PlotError(f"{where}: a rate of {record.value:g} {RATE_UNIT}, it must be positive")
    if kind == "corner" and corner_name(record) is None:
        raise PlotError(f"{where}: {record.process} at {record.temp_c:g} C and {record.vdd_v:g} V "
                        f"is not a locked corner")
    return record


def real(where, fields, name):
    text = fields[name]
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {name} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {name} is {text}")
    return value


def corner_name(record):
    for name, conditions in CORNERS.items():
        if matches(record, *conditions):
            return name
    return None


def matches(record, process, temperature, supply):
    return (record.process == process and math.isclose(record.temp_c, temperature, abs_tol=1e-6)
            and math.isclose(record.vdd_v, supply, abs_tol=1e-6))


def model_rates(records, kind, process, temperature, supply):
    return {record.code: record.value for record in records
            if record.kind == kind and record.code in CODES and matches(record, process, temperature, supply)}


def full_curve(records, path, process, temperature, supply):
    rates = model_rates(records, "rate", process, temperature, supply)
    missing = [str(code) for code in CODES if code not in rates]
    if missing:
        raise PlotError(f"{path}: no rate record at {process}, {temperature:g} C and {supply:.2f} V "
                        f"for code {', '.join(missing)}")
    return rates


# codes bench runs

def read_rates(runs, corner):
    path = Path(runs) / "codes" / corner / "post.log"
    if not path.is_file():
        raise PlotError(f"{path}: missing file, make signoff writes it")
    entries = measure.read_assignments(path)
    missing = [f"rate_c{code}_khz" for code in CODES if f"rate_c{code}_khz" not in entries]
    if missing:
        raise PlotError(f"{path}: no line '{missing[0]} = value'")
    return {code: entries[f"rate_c{code}_khz"] for code in CODES}


def code_energy(directory, code):
    wave = measure.load_run(directory / f"wave_c{code}.txt", measure.read_window(directory, f"t0_c{code}"))
    cycles = measure.cycle_times(wave)
    spans = measure.intervals(wave, cycles)
    return measure.energy_per_spike(wave, cycles, spans) * 1e15


def read_energies(runs, corner):
    directory = Path(runs) / "codes" / corner
    needed = [directory / "window.txt", *(directory / f"wave_c{code}.txt" for code in CODES)]
    missing = [path for path in needed if not path.is_file()]
    if missing:
        raise PlotError(f"{missing[0]}: missing file, make signoff writes it")

    # a code that cannot be measured is left out with its reason, never filled in
    energies = {}
    for code in CODES:
        try:
            energies[code] = code_energy(directory, code)
        except MeasureError as error:
            print(f"skipped {corner} code {code}: {error}")
    if not energies:
        raise PlotError(f"{directory}: no code measured")
    return energies


# figures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def new_figure(columns=1):
    figure, axes = pyplot().subplots(1, columns, figsize=FIGURE_SIZE, dpi=DPI, sharey=True, squeeze=False)
    return figure, list(axes[0])


def log_axis(axis, label):
    from matplotlib import ticker
    axis.set_yscale("log")
    axis.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_ylabel(label)


def code_axis(axis, ticks=CODES):
    axis.set_xlabel("weight code")
    axis.set_xticks(list(ticks))
    axis.grid(True, which="both", alpha=0.3)


def points(values):
    # a missing code leaves a gap in the line rather than being bridged
    return [values.get(code, math.nan) for code in CODES]


def corner_label(corner):
    process, temperature, supply = CORNERS[corner]
    return f"{corner} ({process}, {temperature} C, {supply:.2f} V)"


def save(figure, name):
    DOC.mkdir(exist_ok=True)
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    return path


def plot_rate_code(runs, records_path):
    rates = {corner: read_rates(runs, corner) for corner in CORNERS}
    records = read_records(records_path) if Path(records_path).exists() else None
    figure, (axis,) = new_figure()
    for index, (corner, measured) in enumerate(rates.items()):
        colour = f"C{index}"
        axis.plot(list(CODES), points(measured), "o-", color=colour, markersize=4, label=corner_label(corner))
        if records is None:
            continue
        model = model_rates(records, "corner", *CORNERS[corner])
        if not model:
            print(f"note: no model rate at {corner} in {records_path}")
            continue
        axis.plot(list(CODES), points(model), "x--", color=colour, label=f"{corner}, model")

    title = BENCH_SOURCE
    if records is not None:
        title += "\ndashed: model, block simulations on the extracted layout"
    axis.set_title(title, fontsize=10)
    log_axis(axis, "spike rate (kHz)")
    code_axis(axis)
    axis.legend(fontsize=8)
    path = save(figure, "rate_code.png")
    source = f"{runs}/codes/{{tt,slow,fast}}/post.log"
    if records is None:
        print(f"note: {records_path} is missing, so {path} shows the transistors alone")
        print(f"wrote {path} from {source}")
    else:
        print(f"wrote {path} from {source} and {records_path}")


def plot_energy_code(runs):
    energies = {corner: read_energies(runs, corner) for corner in CORNERS}
    figure, (axis,) = new_figure()
    for corner, measured in energies.items():
        axis.plot(list(CODES), points(measured), "o-", markersize=4, label=corner_label(corner))
    axis.set_title(BENCH_SOURCE, fontsize=10)
    log_axis(axis, "energy a spike from vddn (fJ)")
    code_axis(axis)
    axis.legend(fontsize=8)
    path = save(figure, "energy_code.png")
    print(f"wrote {path} from {runs}/codes/{{tt,slow,fast}}/wave_c*.txt")


def plot_rate_conditions(records_path):
    records = read_records(records_path)
    process = CORNERS["tt"][0]
    temperatures = {temperature: full_curve(records, records_path, process, temperature, TYPICAL_SUPPLY)
                    for temperature in TEMPERATURES}
    supplies = {supply: full_curve(records, records_path, process, TYPICAL_TEMPERATURE, supply)
                for supply in SUPPLIES}

    figure, (left, right) = new_figure(columns=2)
    for temperature, rates in temperatures.items():
        left.plot(list(CODES), points(rates), "o-", markersize=3, label=f"{temperature} C")
    for supply, rates in supplies.items():
        right.plot(list(CODES), points(rates), "o-", markersize=3, label=f"{supply:.2f} V")
    left.set_title(f"{TYPICAL_SUPPLY:.2f} V", fontsize=10)
    right.set_title(f"{TYPICAL_TEMPERATURE} C", fontsize=10)
    log_axis(left, "spike rate (kHz)")
    for axis in (left, right):
        code_axis(axis, (1, 5, 10, 15))
        axis.legend(fontsize=8)
    figure.suptitle(MODEL_SOURCE, fontsize=10)
    path = save(figure, "rate_conditions.png")
    print(f"wrote {path} from {records_path}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m capspyk.plots",
                                     description="Datasheet plots of the spike rate and energy in doc/.")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"spec folder of the signoff run (default {RUNS})")
    parser.add_argument("--records", type=Path, default=RECORDS, help=f"model records (default {RECORDS})")
    options = parser.parse_args(arguments)
    try:
        pyplot()
    except ImportError:
        print("capspyk.plots: error: matplotlib is not installed (python3 -m pip install matplotlib)",
              file=sys.stderr)
        return 1

    # each plot is tried, so that one missing input does not hide the others
    plots = {"rate_code.png": lambda: plot_rate_code(options.runs, options.records),
             "energy_code.png": lambda: plot_energy_code(options.runs),
             "rate_conditions.png": lambda: plot_rate_conditions(options.records)}
    failed = 0
    for name, plot in plots.items():
        try:
            plot()
        except (PlotError, MeasureError) as error:
            print(f"capspyk.plots: error: {DOC / name} not written: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
