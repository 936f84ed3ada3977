import json
import math

import numpy as np
import pytest

from capspyk import model
from capspyk.fit import COMPARED_CODES
from capspyk.model import Blocks, Core, Dac, ModelError

# a parameter set near the fast corner, with flat currents so that the rate has a closed form
UNIT = 100e-12
C_MEM = 11e-15
C_F = 2.7e-15
V_M = 0.15
V_RESET = -0.013
RETURNED = 0.85
OVERHEAD = 50e-9
VDDN = 0.4
TEST_CURRENTS = np.array([100e-12, 400e-12, 1.5e-9])
MEM = np.linspace(-0.1, 0.4, 21)


def build(unit=UNIT, open_unit=0.0, core=0.0, c_mem=C_MEM, c_f=C_F, v_m=V_M, t_d=0.0, v_reset=V_RESET,
          returned=RETURNED, overhead=OVERHEAD, vddn=VDDN):
    # currents are numbers or functions of mem, in a
    def sweep(value):
        return np.asarray(value(MEM) if callable(value) else np.full(MEM.size, value), dtype=float)

    leak = sweep(core)
    dac = Dac(mem=MEM.copy(), full_scale=15 * sweep(unit) + leak, open_bits=15 * sweep(open_unit) + leak,
              core=leak, bits={15: float(15 * sweep(unit)[0]), 1: float(sweep(unit)[0])})
    count = TEST_CURRENTS.size
    core_block = Core(vddn=vddn, c_mem=c_mem, c_f=c_f, v_m=v_m, t_d=t_d, currents=TEST_CURRENTS.copy(),
                      v_reset=np.full(count, v_reset), returned=np.full(count, returned),
                      overheads=np.full(count, overhead), ls_delays=np.full(count, 4e-9),
                      spike_widths=np.full(count, 6e-9))
    return Blocks(dac, core_block)


def charge(current=0.0, c_mem=C_MEM, c_f=C_F, v_m=V_M, t_d=0.0, v_reset=V_RESET, returned=RETURNED, vddn=VDDN):
    return c_mem * (v_m + t_d * current / c_mem - v_reset) + (1 - returned) * c_f * vddn


def reference_rate(code, unit=UNIT, overhead=OVERHEAD, **core):
    current = code * unit
    return 1 / (charge(current, **core) / current + overhead)


# known rates

@pytest.mark.parametrize("code", COMPARED_CODES)
def test_rate_with_flat_currents(code):
    assert model.rate(build(), code) == pytest.approx(reference_rate(code), rel=1e-6)


@pytest.mark.parametrize("code", COMPARED_CODES)
def test_rate_with_trip_delay(code):
    # t_d of 100 ns lifts the trip by 13.6 mv at code 15
    blocks = build(t_d=100e-9)
    assert model.rate(blocks, code) == pytest.approx(reference_rate(code, t_d=100e-9), rel=1e-6)


@pytest.mark.parametrize("code", COMPARED_CODES)
def test_rate_with_linear_leakage(code):
    # open units and core leak fall linearly with mem, so the ramp is a logarithm
    open_slope, core_offset, core_slope = -2e-12, 20e-12, -300e-12
    blocks = build(open_unit=lambda mem: 1e-12 + open_slope * mem,
                   core=lambda mem: core_offset + core_slope * mem)
    start_current = code * UNIT + (15 - code) * 1e-12 + core_offset
    slope = -((15 - code) * open_slope + core_slope)
    bottom = V_M - charge() / C_MEM
    ramp = C_MEM / slope * math.log((start_current - slope * bottom) / (start_current - slope * V_M))

    # the model integrates with the trapezoid rule over 200 points, good to about 1e-6 here
    assert model.rate(blocks, code) == pytest.approx(1 / (ramp + OVERHEAD), rel=1e-5)


def test_code_0_gives_no_rate():
    assert model.rate(build(), 0) == 0.0


def test_no_charging_current_gives_no_rate():
    blocks = build(unit=1e-12, core=-20e-12)
    assert model.period(blocks, 1) == math.inf
    assert model.rate(blocks, 1) == 0.0


def test_rate_sigma_with_flat_currents():
    code, current_sigma, trip_sigma = 8, 0.02, 3e-3
    ramp = charge() / (code * UNIT)
    expected = ramp / (ramp + OVERHEAD) * math.hypot(current_sigma, C_MEM * trip_sigma / charge())
    assert model.rate_sigma(build(), code, current_sigma, trip_sigma) == pytest.approx(expected, rel=1e-6)


# a factor of 2 must exceed the 10 % of the model row

def worst_error(blocks):
    return max(abs(model.rate(blocks, code) / reference_rate(code) - 1) for code in COMPARED_CODES)


def test_reference_set_agrees_with_itself():
    assert worst_error(build()) < 1e-6


@pytest.mark.parametrize("slip", [
    {"c_mem": 2 * C_MEM},
    {"unit": UNIT / 2},
    pytest.param({"c_f": 2 * C_F}, marks=pytest.mark.xfail(strict=True, reason=(
        "not a code fault: with returned at 0.85 the coupling term is about 8 % of the charge, so a doubled c_f "
        "moves the rate by 7.6 % at code 1 and stays under the 10 % limit of the model row"))),
], ids=["c_mem doubled", "unit halved", "c_f doubled"])
def test_factor_of_2_is_caught(slip):
    # the bounds let these through, so only the model row can see them
    blocks = build(**slip)
    model.check_blocks(blocks)
    assert worst_error(blocks) > 0.10


# wrong units

def test_reference_set_passes_the_bounds():
    model.check_blocks(build())


@pytest.mark.parametrize("change, match", [
    ({"unit": UNIT * 1e12}, "full-scale current"),
    ({"unit": UNIT * 1e12, "open_unit": 1e-12 * 1e12, "core": 5e-12 * 1e12}, "full-scale current"),
    ({"c_mem": C_MEM * 1e15}, "mem capacitance"),
    ({"c_f": C_F * 1e15}, "coupling capacitance"),
    ({"c_mem": C_MEM * 1e15, "c_f": C_F * 1e15}, "capacitance"),
    ({"t_d": 100.0}, "trip"),
    ({"v_m": V_M * 1e3}, "trip"),
    ({"overhead": OVERHEAD * 1e9}, "overhead"),
    ({"c_f": 2 * C_MEM}, "not below the mem capacitance"),
    ({"vddn": VDDN * 1e3}, "neuron supply"),
], ids=["unit in pa", "every current in pa", "c_mem in ff", "c_f in ff", "both in ff", "t_d in ns", "v_m in mv",
        "overhead in ns", "c_f above c_mem", "vddn in mv"])
def test_wrong_unit_is_caught(change, match):
    with pytest.raises(ModelError, match=match):
        model.check_blocks(build(**change))


@pytest.mark.parametrize("sweep", [
    "full_scale",
    "core",
    "open_bits",
])
def test_one_sweep_in_picoamperes_is_caught(sweep):
    blocks = build(open_unit=1e-12, core=5e-12)
    setattr(blocks.dac, sweep, getattr(blocks.dac, sweep) * 1e12)
    with pytest.raises(ModelError):
        model.check_blocks(blocks)


def test_capacitance_in_femtofarads_is_refused_on_reading():
    data = model.blocks_to_dict(build())
    data["core"]["c_mem"] = C_MEM * 1e15
    with pytest.raises(ModelError, match=r"mem capacitance 11 f lies outside"):
        model.blocks_from_dict(data)


def test_currents_in_picoamperes_are_refused_on_reading():
    data = model.blocks_to_dict(build())
    for name in ("full_scale", "open_bits", "core"):
        data["dac"][name] = [value * 1e12 for value in data["dac"][name]]
    with pytest.raises(ModelError, match="full-scale current 1500 a lies outside"):
        model.blocks_from_dict(data)


# records

def test_round_trip_gives_the_same_rate():
    blocks = build(t_d=100e-9, open_unit=lambda mem: 1e-12 - 2e-12 * mem, core=lambda mem: 20e-12 - 300e-12 * mem)
    again = model.blocks_from_dict(json.loads(json.dumps(model.blocks_to_dict(blocks))))
    for code in range(16):
        assert model.rate(again, code) == model.rate(blocks, code)
    assert again.dac.bits == blocks.dac.bits


def test_round_trip_through_a_file(tmp_path):
    blocks = build()
    model.write_blocks(tmp_path / "blocks.json", blocks)
    again = model.read_blocks(tmp_path / "blocks.json")
    assert [model.rate(again, code) for code in COMPARED_CODES] == [model.rate(blocks, code)
                                                                   for code in COMPARED_CODES]


def test_missing_blocks_file(tmp_path):
    with pytest.raises(ModelError, match="blocks.json: missing file"):
        model.read_blocks(tmp_path / "blocks.json")


def test_truncated_blocks_file(tmp_path):
    model.write_blocks(tmp_path / "blocks.json", build())
    text = (tmp_path / "blocks.json").read_text()
    (tmp_path / "blocks.json").write_text(text[:len(text) // 2])
    with pytest.raises(ModelError, match="blocks.json: unreadable"):
        model.read_blocks(tmp_path / "blocks.json")


@pytest.mark.parametrize("damage", ["no core field", "unknown field", "word for a number", "no bits", "not a dict"])
def test_damaged_blocks(damage):
    data = model.blocks_to_dict(build())
    if damage == "no core field":
        del data["core"]["c_f"]
    elif damage == "unknown field":
        data["core"]["c_out"] = 1e-15
    elif damage == "word for a number":
        data["dac"]["mem"][3] = "nan?"
    elif damage == "no bits":
        del data["dac"]["bits"]
    else:
        data = [data]
    with pytest.raises(ModelError, match="blocks: unreadable"):
        model.blocks_from_dict(data)
