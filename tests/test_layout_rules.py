import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from capspyk import layout_rules

ROOT = Path(__file__).resolve().parents[1]

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# substrate tie of 1 um x 5 um at the origin
TIE = {ACTIV: [(0, 0, 1, 5)], PSD: [(-0.5, -0.5, 1.5, 5.5)]}


def draw(path, shapes, cells=("capspyk",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, boxes in shapes.items():
            index = layout.layer(*layer)
            for x1, y1, x2, y2 in boxes:
                cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def results(tmp_path, shapes):
    path = draw(tmp_path / "case.gds", shapes)
    return {result.rule: result for result in layout_rules.check(path)}


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "capspyk.layout_rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def nplus(x, width=0.3):
    return {ACTIV: [(x, 2, x + width, 3)]}


def beside(width, space, run_length, length=None, neighbour=0.2, mirror=False):
    length = run_length if length is None else length
    boxes = [(0, 0, width, length), (width + space, 0, width + space + neighbour, run_length)]
    if mirror:
        boxes = [(-x2, y1, -x1, y2) for x1, y1, x2, y2 in boxes]
    return boxes


# latch-up

@pytest.mark.parametrize("gap, count", [(19, 0), (21, 1)])
def test_lu_b_known_distance(tmp_path, gap, count):
    result = results(tmp_path, merge(TIE, nplus(1 + gap)))["LU.b"]
    assert result.state == "checked"
    assert len(result.violations) == count
    if count:
        violation = result.violations[0]
        # the far edge of the 0.3 um wide N+ area is the farthest point
        assert violation.value == pytest.approx(gap + 0.3, abs=0.02)
        assert violation.x == pytest.approx(1 + gap + 0.3, abs=0.05)


def test_lu_b_far_part_of_large_area(tmp_path):
    # one N+ area reaching from 2 um to 29 um from the tie
    result = results(tmp_path, merge(TIE, {ACTIV: [(3, 2, 30, 3)]}))["LU.b"]
    assert len(result.violations) == 1
    violation = result.violations[0]
    assert violation.value == pytest.approx(29.0, abs=0.02)
    assert violation.x == pytest.approx(30.0, abs=0.05)


def test_lu_b_diagonal_distance(tmp_path):
    result = results(tmp_path, merge(TIE, {ACTIV: [(16, 20, 16.3, 20.3)]}))["LU.b"]
    assert len(result.violations) == 1
    # from the tie corner (1, 5) to the far corner (16.3, 20.3)
    assert result.violations[0].value == pytest.approx(15.3 * 2 ** 0.5, abs=0.02)


@pytest.mark.parametrize("well, count", [(True, 0), (False, 1)])
def test_lu_b_nplus_in_nwell_not_judged(tmp_path, well, count):
    shapes = merge(TIE, nplus(6), nplus(26))
    if well:
        shapes[NWELL] = [(24, 0, 29, 5)]
    result = results(tmp_path, shapes)["LU.b"]
    assert result.state == "checked"
    assert len(result.violations) == count


@pytest.mark.parametrize("well, count", [(True, 1), (False, 0)])
def test_lu_b_tie_in_nwell_does_not_count(tmp_path, well, count):
    # a p+ area at 30 um, 4 um short of the N+ area at 35 um
    shapes = merge(TIE, {ACTIV: [(30, 0, 31, 5)], PSD: [(29.5, -0.5, 31.5, 5.5)]}, nplus(35))
    if well:
        shapes[NWELL] = [(29, -1, 32, 6)]
    result = results(tmp_path, shapes)["LU.b"]
    assert len(result.violations) == count
    if count:
        assert result.violations[0].value == pytest.approx(34.3, abs=0.02)


def test_lu_b_without_any_substrate_tie(tmp_path):
    shapes = merge({ACTIV: [(0, 0, 1, 5)], PSD: [(-0.5, -0.5, 1.5, 5.5)], NWELL: [(-1, -1, 2, 6)]}, nplus(5))
    result = results(tmp_path, shapes)["LU.b"]
    assert len(result.violations) == 1
    assert "no substrate tie" in result.violations[0].text


def test_lu_b_cannot_run_without_psd(tmp_path):
    path = draw(tmp_path / "case.gds", merge(nplus(5), {METAL1: [(0, 0, 1, 1)]}))
    completed = run(path)
    assert completed.returncode == 2
    assert "LU.b: cannot run, pSD (14/0)" in completed.stdout


def test_lu_b_nothing_to_check_without_activ(tmp_path):
    result = results(tmp_path, {METAL1: [(0, 0, 1, 1)]})["LU.b"]
    assert result.state == "empty"
    assert not result.violations


# wide-metal spacing

@pytest.mark.parametrize("mirror", [False, True])
def test_m1_e_fails_at_0_21(tmp_path, mirror):
    result = results(tmp_path, {METAL1: beside(0.31, 0.21, 2, mirror=mirror)})["M1.e"]
    assert len(result.violations) == 1
    assert result.violations[0].value == pytest.approx(0.21, abs=1e-6)
    assert "over 2.00 um" in result.violations[0].text


def test_m1_e_passes_at_0_22(tmp_path):
    result = results(tmp_path, {METAL1: beside(0.31, 0.22, 2)})["M1.e"]
    assert result.state == "checked"
    assert not result.violations


def test_m1_e_ignores_narrow_line(tmp_path):
    result = results(tmp_path, {METAL1: beside(0.29, 0.21, 2)})["M1.e"]
    assert result.state == "checked"
    assert not result.violations


@pytest.mark.parametrize("run_length, count", [(0.9, 0), (1.1, 1)])
def test_m1_e_parallel_run(tmp_path, run_length, count):
    result = results(tmp_path, {METAL1: beside(0.31, 0.21, run_length, length=5)})["M1.e"]
    assert len(result.violations) == count


@pytest.mark.parametrize("mirror", [False, True])
def test_m1_e_two_wide_lines(tmp_path, mirror):
    result = results(tmp_path, {METAL1: beside(0.31, 0.21, 2, neighbour=0.31, mirror=mirror)})["M1.e"]
    assert len(result.violations) == 1


def test_m1_e_ignores_joined_metal(tmp_path):
    # a narrow branch, a narrow continuation and a step, each touching the wide line
    shapes = {METAL1: [(0, 0, 5, 0.5), (2, -3, 2.2, 0), (5, 0, 8, 0.2), (-3, 0.15, 0, 0.5)]}
    result = results(tmp_path, shapes)["M1.e"]
    assert result.state == "checked"
    assert not result.violations


@pytest.mark.parametrize("mirror", [False, True])
def test_m3_e_fails_at_0_23(tmp_path, mirror):
    found = results(tmp_path, {METAL3: beside(0.4, 0.23, 2, mirror=mirror)})
    assert len(found["M3.e"].violations) == 1
    assert found["M3.e"].violations[0].value == pytest.approx(0.23, abs=1e-6)
    assert found["M1.e"].state == "empty"


def test_m3_e_passes_at_0_24(tmp_path):
    assert not results(tmp_path, {METAL3: beside(0.4, 0.24, 2)})["M3.e"].violations


def test_metal1_keeps_its_own_limit(tmp_path):
    # the Metal3 case above is legal on Metal1, where the limit is 0.22 um
    assert not results(tmp_path, {METAL1: beside(0.4, 0.23, 2)})["M1.e"].violations


@pytest.mark.parametrize("mirror", [False, True])
def test_m2_f_fails_at_0_5(tmp_path, mirror):
    found = results(tmp_path, {METAL2: beside(11, 0.5, 11, neighbour=0.3, mirror=mirror)})
    assert len(found["M2.f"].violations) == 1
    assert found["M2.f"].violations[0].value == pytest.approx(0.5, abs=1e-6)
    assert not found["M2.e"].violations


def test_m2_f_passes_at_0_6(tmp_path):
    assert not results(tmp_path, {METAL2: beside(11, 0.6, 11, neighbour=0.3)})["M2.f"].violations


def test_m2_f_short_run_not_judged(tmp_path):
    assert not results(tmp_path, {METAL2: beside(11, 0.5, 9, length=11, neighbour=0.3)})["M2.f"].violations


@pytest.mark.parametrize("mirror", [False, True])
def test_tm2_br_fails_at_4_9(tmp_path, mirror):
    result = results(tmp_path, {TOPMETAL2: beside(5.1, 4.9, 51, neighbour=2, mirror=mirror)})["TM2.bR"]
    assert len(result.violations) == 1
    assert result.violations[0].value == pytest.approx(4.9, abs=1e-6)


def test_tm2_br_passes_at_5(tmp_path):
    assert not results(tmp_path, {TOPMETAL2: beside(5.1, 5.0, 51, neighbour=2)})["TM2.bR"].violations


def test_tm2_br_skips_inductor(tmp_path):
    shapes = {TOPMETAL2: beside(5.1, 4.9, 51, neighbour=2), IND: [(-1, -1, 13, 52)]}
    assert not results(tmp_path, shapes)["TM2.bR"].violations


# command line

def test_clean_layout_exits_0(tmp_path):
    path = draw(tmp_path / "case.gds", merge(TIE, nplus(10), {METAL1: beside(0.31, 0.22, 2)}))
    completed = run(path)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    lines = completed.stdout.splitlines()
    assert lines[-1].startswith("layout rules: 0 violations")
    assert "M2.e: nothing to check, no Metal2 (10/0) in cell capspyk" in lines
    assert any(line.startswith("M1.e: 0 violations") for line in lines)


def test_violation_exits_1(tmp_path):
    path = draw(tmp_path / "case.gds", merge(TIE, nplus(22), {METAL1: beside(0.31, 0.21, 2)}))
    completed = run(path)
    assert completed.returncode == 1
    lines = completed.stdout.splitlines()
    assert lines[-1].startswith("layout rules: 2 violations")
    assert "LU.b: 1 violation" in completed.stdout
    assert "M1.e: 1 violation" in completed.stdout


def test_missing_file_exits_2(tmp_path):
    completed = run(tmp_path / "missing.gds")
    assert completed.returncode == 2
    assert "no such file" in completed.stderr


def test_garbled_file_exits_2(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    completed = run(path)
    assert completed.returncode == 2
    assert "cannot be read" in completed.stderr


def test_gds_without_cells_exits_2(tmp_path):
    path = draw(tmp_path / "empty.gds", {}, cells=())
    completed = run(path)
    assert completed.returncode == 2
    assert "no top cell" in completed.stderr


def test_cell_without_shapes_exits_2(tmp_path):
    completed = run(draw(tmp_path / "blank.gds", {}))
    assert completed.returncode == 2
    assert completed.stdout.splitlines()[-1].startswith("layout rules: nothing to check")


def test_cell_choice(tmp_path):
    path = draw(tmp_path / "two.gds", {METAL1: beside(0.31, 0.21, 2)}, cells=("capspyk", "spare"))
    assert run(path).returncode == 2
    assert run(path, "--cell", "capspyk").returncode == 1
    assert run(path, "--cell", "nocell").returncode == 2
