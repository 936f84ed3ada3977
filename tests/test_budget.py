import math

import pytest

from capspyk import budget
from capspyk.budget import BudgetError, Corner, Figures

CORNERS = {
    "tt": Corner("tt", 0.35, 1.2, 27),
    "slow": Corner("slow", 0.30, 1.08, 0),
    "fast": Corner("fast", 0.40, 1.32, 70),
}


@pytest.fixture(autouse=True)
def sizes(monkeypatch):
    # fixed sizes, so that the expected numbers stay put while the blocks are resized
    for name, value in (("DAC_UNIT", (1.5, 3.0)), ("INV1_NMOS", (0.15, 0.13)), ("INV1_PMOS", (0.3, 0.13)),
                        ("RESET_NMOS", (0.3, 1.0)), ("ENABLE_NMOS", (0.15, 0.13)), ("CF_SIDE", 1.3)):
        monkeypatch.setattr(budget, name, value)


def sweep(corner, slope=30.0, pmos_zero=1.0, nmos_zero=1.0):
    """Device figures in pA whose currents rise as exp(slope x Vgs) at every length."""
    values = {}
    for tag in budget.SWEEP_LENGTHS:
        values.update({
            f"n_off_{tag}": nmos_zero,
            f"n_on_{tag}": nmos_zero * math.exp(slope * corner.vdd),
            f"n_neg_{tag}": nmos_zero * math.exp(-slope * 0.2),
            f"n_off_vddl_{tag}": 2 * nmos_zero,
            f"n_on_vddl_{tag}": 2 * nmos_zero * math.exp(slope * corner.vdd),
            f"p_off_{tag}": pmos_zero,
            f"p_sg25_{tag}": pmos_zero * math.exp(slope * 0.25),
            f"p_sg30_{tag}": pmos_zero * math.exp(slope * 0.30),
            f"p_on_{tag}": pmos_zero * math.exp(slope * corner.vdd),
        })
    values["stack3_off_pa"] = 40.0
    return Figures(f"devices at {corner.name}", values)


def dac_figures(corner):
    return Figures(f"dac at {corner}", {"i_c0_pa": 20.0, "leak_c0_worst_pa": -30.0,
                                        "i_c8_pa": 1000.0, "iref_mv": 60.0, "lsb_pa": 170.0})


def devices():
    return {name: sweep(corner, nmos_zero=100.0 if name == "fast" else 1.0) for name, corner in CORNERS.items()}


def test_rate_error_split():
    error = budget.rate_error(devices(), dac_figures("fast"), CORNERS)
    # 30 /V x 2.2 mV / sqrt(4.5) x sqrt(1/8 + 1/10)
    assert error["gm_over_id"] == pytest.approx(30, rel=1e-9)
    assert error["dac"] == pytest.approx(1.4758, rel=1e-4)
    # hypot(27.93, 11.14) mV / 2 over 0.8 x 0.35 V
    assert error["trip_sigma"] == pytest.approx(15.034e-3, rel=1e-4)
    assert error["trip"] == pytest.approx(5.3694, rel=1e-4)
    assert error["random"] == pytest.approx(math.hypot(1.4758, 5.3694), rel=1e-4)
    # (40 pA + 30 pA) over 1000 pA, and 40 pA x exp(3 x 30 /V x 27.93 mV / sqrt(3))
    assert error["leakage"] == pytest.approx(7.0, rel=1e-9)
    assert error["stack_3sigma"] == pytest.approx(170.73e-12, rel=1e-4)
    assert error["leakage_3sigma"] == pytest.approx(20.073, rel=1e-4)
    assert error["supply"] == pytest.approx(100 / 6, rel=1e-9)
    assert error["supply_high"] == pytest.approx(-12.5, rel=1e-9)


def test_windows():
    window = budget.windows(devices(), {"slow": dac_figures("slow"), "fast": dac_figures("fast")}, CORNERS)
    assert window["reset"] == pytest.approx(2 * math.exp(30 * 0.30) * 1e-12, rel=1e-9)
    assert window["cf"] == pytest.approx(2.743e-15, rel=1e-9)
    assert window["cf_wcs"] == pytest.approx(2.9965e-15, rel=1e-9)
    assert window["overhead_limit"] == pytest.approx(2.9965e-15 * 0.30 / (27 * 100e-12), rel=1e-9)
    assert window["overhead_parts"] == pytest.approx(220e-9, rel=1e-9)
    assert window["iref_headroom"] == pytest.approx(0.30 - window["vsg_slow"], rel=1e-9)
    assert window["ls_off_budget"] == pytest.approx(2.5e-9 / 1.32, rel=1e-9)

    # the diode carries one tenth of iref at its own Vsd, the output unit its saturated current
    thermal = CORNERS["fast"].thermal
    assert window["lsb_fast"] * (1 - math.exp(-window["vsg_fast"] / thermal)) == pytest.approx(100e-12, rel=1e-6)
    assert window["lsb_fast"] > 100e-12


def test_length_interpolation():
    figures = Figures("devices", {f"p_off_{tag}": 8.0 / length for tag, length in budget.SWEEP_LENGTHS.items()})
    assert budget.length_current(figures, "p_off", 3.0) == pytest.approx(8.0 / 3.0 * 1e-12, rel=1e-9)
    assert budget.device_current(figures, "p_off", (1.5, 4.0)) == pytest.approx(20e-12, rel=1e-9)
    with pytest.raises(BudgetError, match="outside the swept"):
        budget.length_current(figures, "p_off", 10.0)


def test_missing_figure_fails():
    runs = devices()
    del runs["fast"].values["stack3_off_pa"]
    with pytest.raises(BudgetError, match="devices at fast: no figure 'stack3_off_pa'"):
        budget.rate_error(runs, dac_figures("fast"), CORNERS)


def test_missing_dac_figure_fails():
    dac = dac_figures("fast")
    del dac.values["i_c8_pa"]
    with pytest.raises(BudgetError, match="no figure 'i_c8_pa'"):
        budget.rate_error(devices(), dac, CORNERS)


def test_parse_figures():
    figures = budget.parse_figures("log", "Circuit: x\nn_on_l013 = 26579.8\nmode = here\nlsb_pa = 1.0.0\n"
                                          "buf1_standby_pa = 9.64e+01\n")
    assert figures["n_on_l013"] == 26579.8
    assert figures["buf1_standby_pa"] == 96.4
    with pytest.raises(BudgetError, match="no figure 'lsb_pa'"):
        figures["lsb_pa"]


@pytest.mark.parametrize("text, message", [("", "no 'name = number' line"),
                                           ("lsb_pa = nan\n", "lsb_pa' is nan"),
                                           ("lsb_pa = -inf\n", "lsb_pa' is -inf")])
def test_parse_broken_log(text, message):
    with pytest.raises(BudgetError, match=message):
        budget.parse_figures("log", text)


def test_corners_from_limits():
    corners = budget.read_corners()
    assert (corners["slow"].vdd, corners["slow"].vddl, corners["slow"].temp) == (0.30, 1.08, 0)
    assert (corners["fast"].vdd, corners["fast"].vddl, corners["fast"].temp) == (0.40, 1.32, 70)


def test_main_without_runs(tmp_path, capsys):
    assert budget.main(["--reuse", "--out", str(tmp_path)]) == 1
    assert "missing run log of devices at tt" in capsys.readouterr().err
