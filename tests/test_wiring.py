from pathlib import Path

import pytest

from capspyk import wiring
from capspyk.wiring import WiringError

CASES = Path(__file__).parent / "cases"


def test_sums_every_capacitor_on_a_net():
    # mem 1.0 + 0.5 + 0.1 ff, outb 0.2 + 0.1 ff, out 0.5 + 0.3 ff, level 0.3 + 1.2 ff
    nets = wiring.wiring(CASES / "wiring_small.spice")
    assert list(nets) == ["mem", "outb", "out", "level"]
    assert nets["mem"] == pytest.approx(1.6e-15, rel=1e-12)
    assert nets["outb"] == pytest.approx(0.3e-15, rel=1e-12)
    assert nets["out"] == pytest.approx(0.8e-15, rel=1e-12)
    assert nets["level"] == pytest.approx(1.5e-15, rel=1e-12)


def test_other_nets_on_request():
    nets = wiring.wiring(CASES / "wiring_small.spice", ("vss", "spike"))
    assert nets["vss"] == pytest.approx(6.4e-15, rel=1e-12)
    assert nets["spike"] == pytest.approx(4e-15, rel=1e-12)


@pytest.mark.parametrize("text, value", [("1.5e-16", 1.5e-16), ("0.15f", 1.5e-16), ("0.15F", 1.5e-16),
                                         ("1.5E-4p", 1.5e-16), ("2meg", 2e6), ("150", 150.0)])
def test_values_with_scale_factors(text, value):
    assert wiring.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["3e-16x", "f", "", "1.2.3", "nan", "inf", "1e999"])
def test_values_that_are_not_numbers(text):
    assert wiring.parse_value(text) is None


@pytest.mark.parametrize("case, message", [
    ("wiring_no_level.spice", "no capacitor touches net level"),
    ("wiring_short_line.spice", r"wiring_short_line\.spice:8: capacitor line not understood, 'Cw3 out level'"),
    ("wiring_bad_value.spice", r"wiring_bad_value\.spice:8: capacitor value '3e-16x' is not a capacitance"),
    ("wiring_no_capacitors.spice", "no capacitor lines"),
    ("wiring_empty.spice", "no capacitor lines"),
    ("wiring_two_cells.spice", "a second subcircuit, but the netlist must be flat"),
    ("wiring_missing.spice", "missing file"),
])
def test_broken_netlists(case, message):
    with pytest.raises(WiringError, match=message):
        wiring.wiring(CASES / case)


def test_negative_capacitance(tmp_path):
    path = tmp_path / "negative.spice"
    path.write_text((CASES / "wiring_small.spice").read_text().replace("Cw2 outb vss 2e-16", "Cw2 outb vss -2e-16"))
    with pytest.raises(WiringError, match="capacitor value '-2e-16' is not a capacitance"):
        wiring.wiring(path)


def test_main_prints_wiring_beside_budgets(capsys):
    assert wiring.main([str(CASES / "wiring_small.spice")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"wire_mem_ff": "1.6", "wire_mem_budget_ff": "1.2", "wire_outb_ff": "0.3",
                       "wire_outb_budget_ff": "1", "wire_out_ff": "0.8", "wire_out_budget_ff": "1.5",
                       "wire_level_ff": "1.5", "wire_level_budget_ff": "1.5"}


def test_main_reads_signoff_netlist(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "wiring_small.spice"))
    assert wiring.main([]) == 0
    assert "wire_out_ff = 0.8" in capsys.readouterr().out


def test_main_fails_on_a_broken_netlist(capsys):
    assert wiring.main([str(CASES / "wiring_no_level.spice")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "capspyk.wiring: error:" in captured.err and "net level" in captured.err


def test_main_fails_without_a_netlist(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wiring.main([]) == 1
    assert "no netlist given" in capsys.readouterr().err
