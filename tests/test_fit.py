import os
from pathlib import Path

import numpy as np
import pytest

from capspyk import fit
from capspyk.fit import ModelError, OperatingPointError, Setup
from capspyk.measure import MeasureError

CASES = Path(__file__).parent / "cases"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

NETLIST = """* capspyk, blocks as subcircuits
.subckt capspyk_core mem out outb outn level foot boost vddn vss
.ends capspyk_core
.subckt capspyk iref w0 w1 w2 w3 spike vddn vddl vss
xcore mem out outb outn level foot boost vddn vss capspyk_core
.ends capspyk
"""


def write_header(path, vdd="0.4", vddl="1.32", temp="70", models=KIT_MODELS, corner="ff"):
    lines = [f"* {corner}", f".lib {models}/cornerMOSlv.lib mos_{corner}", f".temp {temp}" if temp else "",
             f".param vdd={vdd}" if vdd else "", f".param vddl={vddl}" if vddl else ""]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def setup(tmp_path):
    header = write_header(tmp_path / "header.spice")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return Setup(header, netlist, tmp_path / "run")


# header and netlist

def test_conditions(setup):
    assert setup.conditions() == {"vdd": 0.4, "vddl": 1.32, "temp": 70.0, "process": "ff",
                                  "spice": KIT_MODELS.parent}


@pytest.mark.parametrize("missing", ["vdd", "vddl", "temp", "models"])
def test_conditions_need_every_line(setup, missing):
    options = {"models": Path("/nowhere/ngspice/models"), **{missing: None}}
    write_header(setup.header, **options)
    if missing == "models":
        setup.header.write_text(setup.header.read_text().replace("cornerMOSlv", "cornerMOShv"))
    with pytest.raises(ModelError, match="no .param vdd, .param vddl, .temp or lv model line"):
        setup.conditions()


def test_conditions_without_header(tmp_path):
    with pytest.raises(ModelError, match="header.spice: unreadable"):
        Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path).conditions()


def test_open_cell_puts_inner_nets_on_ports():
    cell = fit.open_cell(NETLIST)
    assert cell.splitlines()[0] == ".subckt capspyk_open iref w0 w1 w2 w3 spike vddn vddl vss " + " ".join(
        fit.INNER_NETS)
    assert cell.splitlines()[1].startswith("xcore mem out")
    assert cell.endswith(".ends capspyk_open\n")


def test_open_cell_needs_the_subcircuit():
    with pytest.raises(ModelError, match="no subcircuit capspyk"):
        fit.open_cell(NETLIST.replace(".subckt capspyk iref", ".subckt neuron iref"))


def test_open_cell_needs_every_inner_net():
    with pytest.raises(ModelError, match="no net foot in the subcircuit capspyk"):
        fit.open_cell(NETLIST.replace(" foot boost vddn vss capspyk_core", " boost vddn vss capspyk_core"))


def test_inner_net_names():
    assert fit.inner_net(NETLIST, "core", "boost") == "xdut.xcore.boost"
    flat = "* extracted\nm1 xcore_boost xcore_hold vss vss sg13_lv_nmos\n"
    assert fit.inner_net(flat, "core", "boost") == "xdut.xcore_boost"
    assert fit.inner_net(flat, "core", "reset1") is None


# sweeps as ngspice wrdata writes them

def write_table(path, names, columns):
    rows = ["".join(f"{value: .10e}  " for value in row) for row in zip(*columns)]
    path.write_text(" " + "".join(f"{name:<18}" for name in names) + "\n" + "\n".join(rows) + "\n")


def write_sweep(directory, name, current, top=0.35):
    down = np.arange(0, fit.SWEEP_LOW - fit.SWEEP_STEP / 2, -fit.SWEEP_STEP)
    up = np.arange(0, top + fit.SWEEP_STEP / 2, fit.SWEEP_STEP)
    for side, mem in (("down", down), ("up", up)):
        write_table(directory / f"{name}_{side}.txt", ["v-sweep", f"mem_{side}", f"current_{side}"],
                    [mem, mem, current(mem)])


def test_read_sweep_of_ngspice_case():
    mem, current = fit.read_sweep(CASES, "model_dac")
    assert mem == pytest.approx(np.arange(-0.01, 0.0101, 0.0025), abs=1e-12)
    assert current[0] == pytest.approx(2.1241933215e-09, rel=1e-12)
    assert current[4] == pytest.approx(2.1063733521e-09, rel=1e-12)


def test_read_sweep_missing_file(tmp_path):
    write_sweep(tmp_path, "open", lambda mem: 1e-12 + 0 * mem)
    (tmp_path / "open_up.txt").unlink()
    with pytest.raises(ModelError, match="open_up.txt: missing file"):
        fit.read_sweep(tmp_path, "open")


def test_read_sweep_garbled_number(tmp_path):
    write_sweep(tmp_path, "open", lambda mem: 1e-12 + 0 * mem)
    path = tmp_path / "open_down.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-12", "e-1#")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match=r"open_down.txt:6: garbled line .* not a number"):
        fit.read_sweep(tmp_path, "open")


def test_read_sweep_without_sweep_column(tmp_path):
    write_sweep(tmp_path, "off", lambda mem: 1e-12 + 0 * mem)
    path = tmp_path / "off_up.txt"
    path.write_text(path.read_text().replace("v-sweep", "time   ", 1))
    with pytest.raises(ModelError, match="off_up.txt: no column 'v-sweep'"):
        fit.read_sweep(tmp_path, "off")


def test_read_sweep_without_current_column(tmp_path):
    write_sweep(tmp_path, "off", lambda mem: 1e-12 + 0 * mem)
    path = tmp_path / "off_up.txt"
    path.write_text(path.read_text().replace("current_up", "i_up      ", 1))
    with pytest.raises(ModelError, match="off_up.txt: no column 'current_up'"):
        fit.read_sweep(tmp_path, "off")


def test_read_sweep_out_of_order(tmp_path):
    # the down sweep written as the up sweep
    write_sweep(tmp_path, "dac", lambda mem: 1e-9 + 0 * mem)
    (tmp_path / "dac_up.txt").write_text((tmp_path / "dac_down.txt").read_text().replace("_down", "_up"))
    with pytest.raises(ModelError, match="the dac sweep of mem is not in order"):
        fit.read_sweep(tmp_path, "dac")


# dac fit from written sweeps, with ngspice left out

UNIT = 140e-12
OPEN_UNIT = 0.1e-12


def core_leak(mem):
    return 40e-12 - 250e-12 * mem


def write_dac_runs(directory, open_shift=0.0, open_points=None):
    directory.mkdir(parents=True, exist_ok=True)
    top = 0.4 - fit.SWEEP_HEADROOM
    write_sweep(directory, "dac", lambda mem: 15 * UNIT + core_leak(mem), top)
    write_sweep(directory, "off", core_leak, top)
    write_sweep(directory, "open", lambda mem: 15 * OPEN_UNIT + core_leak(mem), top)
    if open_shift or open_points:
        path = directory / "open_up.txt"
        mem = np.arange(0, top + fit.SWEEP_STEP / 2, fit.SWEEP_STEP)[:open_points] + open_shift
        write_table(path, ["v-sweep", "mem_up", "current_up"], [mem, mem, 15 * OPEN_UNIT + core_leak(mem)])
    bits = {15: 15, 1: 1, 2: 2, 4: 4, 8: 8}
    (directory / "dac_bits.txt").write_text("".join(f"i_c{code} = {count * UNIT + core_leak(0):.6g}\n"
                                                    for code, count in bits.items()))


@pytest.fixture
def dry(setup, monkeypatch):
    monkeypatch.setattr(fit, "simulate", lambda *arguments: None)
    return setup


def test_fit_dac(dry):
    write_dac_runs(dry.directory)
    dac = fit.fit_dac(dry, 0.4)
    assert float(dac.on_unit(0.1)) == pytest.approx(UNIT, rel=1e-9)
    assert float(dac.open_unit(0.1)) == pytest.approx(OPEN_UNIT, rel=1e-6)
    assert float(dac.current(8, 0.2)) == pytest.approx(8 * UNIT + 7 * OPEN_UNIT + core_leak(0.2), rel=1e-9)
    assert dac.bits[8] == pytest.approx(8 * UNIT + 40e-12, rel=1e-5)


def test_fit_dac_sweeps_on_other_mem_points(dry):
    write_dac_runs(dry.directory, open_shift=1e-3)
    with pytest.raises(ModelError, match="do not share their mem points"):
        fit.fit_dac(dry, 0.4)


def test_fit_dac_sweeps_of_other_length(dry):
    write_dac_runs(dry.directory, open_points=100)
    with pytest.raises(ModelError, match="do not share their mem points"):
        fit.fit_dac(dry, 0.4)


def test_fit_dac_without_a_bit_current(dry):
    write_dac_runs(dry.directory)
    path = dry.directory / "dac_bits.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("i_c8 ")))
    with pytest.raises(ModelError, match="dac_bits.txt: no line for i_c8"):
        fit.fit_dac(dry, 0.4)


# values and tables

def test_read_values(tmp_path):
    (tmp_path / "coupling.txt").write_text("c_f = 2.68635E-15\nc_mem_ac = 9.69597E-15\n")
    assert fit.read_values(tmp_path / "coupling.txt", ["c_f", "c_mem_ac"]) == {"c_f": 2.68635e-15,
                                                                             "c_mem_ac": 9.69597e-15}


def test_read_values_missing_name(tmp_path):
    (tmp_path / "coupling.txt").write_text("c_f = 2.68635E-15\n")
    with pytest.raises(ModelError, match="coupling.txt: no line for c_mem_ac"):
        fit.read_values(tmp_path / "coupling.txt", ["c_f", "c_mem_ac"])


@pytest.mark.parametrize("text, match", [
    (None, "missing file"),
    ("", "empty file"),
    ("c_f = 2.68635E-15\nc_mem_ac = \n", "garbled line"),
    ("c_f = 2.68635E-15\nc_mem_ac = nan\n", "garbled line"),
])
def test_read_values_damaged(tmp_path, text, match):
    if text is not None:
        (tmp_path / "coupling.txt").write_text(text)
    with pytest.raises(ModelError, match=match):
        fit.read_values(tmp_path / "coupling.txt", ["c_f", "c_mem_ac"])


def test_read_table_missing_column(tmp_path):
    write_table(tmp_path / "wave.txt", ["time", "mem"], [np.arange(3.0), np.zeros(3)])
    with pytest.raises(ModelError, match="no column 'out'"):
        fit.read_table(tmp_path / "wave.txt", ["mem", "out"])


# core runs

VDDN = 0.4
VDDL = 1.32
V_TRIP, V_RESET, V_LOW = 0.15, -0.013, -0.028
CYCLE, RAMP, TRIP_TO_OUT, OUT_WIDTH = 2e-6, 1.6e-6, 20e-9, 200e-9
LS_DELAY, SPIKE_WIDTH, EDGE = 4e-9, 6e-9, 1e-9


def core_wave(cycles, level_shifter=True):
    # piecewise-linear waves sampled at their corners, so that every crossing is exact
    points = {"mem": [(0.0, V_LOW)], "out": [(0.0, 0.0)], "outb": [(0.0, VDDN)], "level": [(0.0, 0.0)],
              "spike": [(0.0, 0.0)]}
    for index in range(cycles):
        start = 0.1e-6 + index * CYCLE
        trip = start + RAMP
        rise = trip + TRIP_TO_OUT
        fall = rise + OUT_WIDTH
        shift = rise + LS_DELAY
        points["mem"] += [(start, V_LOW), (trip, V_TRIP), (rise, V_TRIP), (rise + EDGE, V_TRIP + 0.05),
                          (fall, V_RESET), (fall + EDGE, V_RESET), (fall + 2 * EDGE, V_LOW)]
        points["out"] += [(rise, 0.0), (rise + EDGE, VDDN), (fall, VDDN), (fall + EDGE, 0.0)]
        points["outb"] += [(trip, VDDN), (trip + EDGE, 0.0), (fall, 0.0), (fall + EDGE, VDDN)]
        if level_shifter:
            points["level"] += [(shift, 0.0), (shift + EDGE, VDDL), (fall, VDDL), (fall + EDGE, 0.0)]
            points["spike"] += [(shift, 0.0), (shift + EDGE, VDDL), (shift + SPIKE_WIDTH, VDDL),
                                (shift + SPIKE_WIDTH + EDGE, 0.0)]
    end = 0.1e-6 + cycles * CYCLE
    time = np.unique([end] + [moment for wave in points.values() for moment, _ in wave])
    columns = {name: np.interp(time, *zip(*wave)) for name, wave in points.items()}
    return {"time": time, **columns, "vddn": np.full(time.size, VDDN), "vddl": np.full(time.size, VDDL)}


def write_wave(path, columns):
    write_table(path, list(columns), list(columns.values()))
    return path


def test_measure_core(tmp_path):
    figures = fit.measure_core(write_wave(tmp_path / "core.txt", core_wave(12)), 558e-12, VDDN)
    height = V_TRIP - V_LOW
    assert figures["v_trip"] == pytest.approx(V_TRIP, rel=1e-9)
    assert figures["v_reset"] == pytest.approx(V_RESET, rel=1e-9)
    assert figures["v_low"] == pytest.approx(V_LOW, rel=1e-9)
    assert figures["slope"] == pytest.approx(height / RAMP, rel=1e-6)
    assert figures["slope_span"] == pytest.approx((V_LOW + 0.2 * height, V_LOW + 0.8 * height), rel=1e-9)
    assert figures["cycle"] == pytest.approx(CYCLE, rel=1e-9)
    assert figures["ls_delay"] == pytest.approx(LS_DELAY, rel=1e-6)
    assert figures["spike_width"] == pytest.approx(SPIKE_WIDTH, rel=1e-6)


def test_measure_core_too_few_cycles(tmp_path):
    path = write_wave(tmp_path / "core.txt", core_wave(4))
    with pytest.raises(ModelError, match="4 membrane cycles at 0.558 na, at least 6 needed"):
        fit.measure_core(path, 558e-12, VDDN)


def test_measure_core_without_level_shifter_edge(tmp_path):
    path = write_wave(tmp_path / "core.txt", core_wave(12, level_shifter=False))
    with pytest.raises(ModelError, match="no level shifter edge or spike pulse"):
        fit.measure_core(path, 558e-12, VDDN)


def test_measure_core_missing_column(tmp_path):
    columns = core_wave(12)
    del columns["level"]
    path = write_wave(tmp_path / "core.txt", columns)
    with pytest.raises((ModelError, MeasureError), match="no column 'level'"):
        fit.measure_core(path, 558e-12, VDDN)


def test_measure_core_garbled_file(tmp_path):
    path = write_wave(tmp_path / "core.txt", core_wave(12))
    path.write_text(path.read_text()[:2000] + "\n 1.0e-6  nan\n")
    with pytest.raises(ModelError, match="core.txt"):
        fit.measure_core(path, 558e-12, VDDN)


def test_measure_ip_missing_file(tmp_path):
    with pytest.raises(ModelError, match="ip_c8.txt: missing file"):
        fit.measure_ip(tmp_path / "ip_c8.txt", 1e-6)


# ngspice runs

GOOD_DECK = """capspyk test, divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
echo "half = $&half" > half.txt
.endc
.end
"""


def test_simulate_writes_its_output(setup):
    fit.simulate(setup, "divider", GOOD_DECK, ["half.txt"])
    assert fit.read_values(setup.directory / "half.txt", ["half"])["half"] == pytest.approx(0.5, rel=1e-9)
    init = (setup.directory / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    assert f"osdi {KIT_MODELS.parent / 'osdi' / 'psp103.osdi'}" in init


@pytest.mark.parametrize("damage, match", [
    (lambda deck: deck.replace("v1 a 0 1\n", "v1 a 0 1\n.include nowhere.spice\n"), "simulation failed"),
    (lambda deck: deck.replace("r2 b 0 1k", "m2 b b 0 0 nosuchmodel w=1u l=1u"), "simulation failed"),
    (lambda deck: deck.replace("v(b)", "v(nowhere)"), "simulation failed"),
], ids=["missing include", "unknown model", "unknown vector"])
def test_simulate_fails_on_ngspice_error(setup, damage, match):
    with pytest.raises(ModelError, match=match):
        fit.simulate(setup, "divider", damage(GOOD_DECK), ["half.txt"])


def test_simulate_fails_on_ignored_instance_line(setup):
    with pytest.raises(ModelError):
        fit.simulate(setup, "divider", GOOD_DECK.replace("r2 b 0 1k", "r2 b 0"), ["half.txt"])


def test_simulate_operating_point_failure(setup):
    deck = GOOD_DECK.replace("r2 b 0 1k", "r2 b 0 1k\nv2 a 0 2")
    with pytest.raises(OperatingPointError, match="simulation failed"):
        fit.simulate(setup, "divider", deck, ["half.txt"])


def test_simulate_output_not_written(setup):
    with pytest.raises(ModelError, match="no coupling.txt written"):
        fit.simulate(setup, "divider", GOOD_DECK, ["half.txt", "coupling.txt"])


def test_simulate_ignores_an_old_output(setup):
    setup.directory.mkdir()
    (setup.directory / "quarter.txt").write_text("quarter = 0.25\n")
    with pytest.raises(ModelError, match="no quarter.txt written"):
        fit.simulate(setup, "divider", GOOD_DECK, ["quarter.txt"])


def test_simulate_needs_compiled_models(setup, tmp_path):
    write_header(setup.header, models=tmp_path / "kit/ngspice/models")
    with pytest.raises(ModelError, match="no compiled device models"):
        fit.simulate(setup, "divider", GOOD_DECK, ["half.txt"])


# command line

def bench(setup):
    return ["bench", "--header", str(setup.header), "--netlist", str(setup.netlist), "--dir", str(setup.directory)]


def test_bench_without_vdd(setup, capsys):
    write_header(setup.header, vdd=None)
    assert fit.main(bench(setup)) == 1
    error = capsys.readouterr().err
    assert "error: " in error and "no .param vdd, .param vddl, .temp or lv model line" in error


def test_bench_without_subcircuit(setup, capsys):
    setup.netlist.write_text(NETLIST.replace("capspyk iref", "neuron iref"))
    assert fit.main(bench(setup)) == 1
    assert "netlist: no subcircuit capspyk" in capsys.readouterr().err


def test_bench_without_files(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main(["bench"]) == 1
    assert "no header, netlist or run folder" in capsys.readouterr().err


def test_bench_error_names_the_command(setup, capsys):
    write_header(setup.header, vdd=None)
    assert fit.main(bench(setup)) == 1
    assert capsys.readouterr().err.startswith("capspyk.fit: error: ")
