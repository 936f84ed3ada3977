import math

import numpy as np
import pytest

from capspyk import crossings
from capspyk.crossings import CrossingError
from capspyk.measure import MeasureError, Wave

DECK = """capspyk mismatch bench
.lib /pdk/models/cornerMOSlv.lib mos_ff_mismatch
.lib /pdk/models/cornerMOShv.lib mos_ff_mismatch
.lib /pdk/models/cornerCAP.lib cap_bcs_mismatch
.option seed=1 reltol=1e-4
.temp 70
.param vdd=0.4
.param vddl=1.32
.include cells.spice
.control
alterparam code = 8
reset
tran 10n 40u 0 10n
if t_first < 0 or t_next < 0
echo "error: code 8 gave fewer than 5 membrane cycles in 40 us"
quit 1
end
if tstop > 40u
tran 10n $&tstop 0 10n
end
wrdata wave.txt out mem spike vddn vddl ivddn ivddl iref
.endc
.param vdd=0.4
.param vddl=1.32
"""


def mem_wave(points, end=2e-3):
    time = np.unique(np.concatenate((np.linspace(0, end, 41), [t for t, _ in points])))
    return Wave("mem wave", {"time": time, "mem": np.interp(time, *zip(*points))})


# parked level and drift

def test_parked_level_over_the_last_half_millisecond():
    # flat at 50 mV, then 10 mV up over the last 0.5 ms
    level, drift = crossings.parked_level(mem_wave([(0, 0.05), (1.5e-3, 0.05), (2e-3, 0.06)]))
    assert level == pytest.approx(0.055, rel=1e-9)
    assert drift == pytest.approx(0.010, rel=1e-9)


def test_parked_level_ignores_the_run_before_the_tail():
    # a whole-run mean would read 27.5 mV and a whole-run drift 5 mV
    level, drift = crossings.parked_level(mem_wave([(0, 0.0), (1.5e-3, 0.04), (2e-3, 0.045)]))
    assert level == pytest.approx(0.0425, rel=1e-9)
    assert drift == pytest.approx(0.005, rel=1e-9)


def test_parked_level_falling_mem_drifts_negative():
    level, drift = crossings.parked_level(mem_wave([(0, 0.03), (1.5e-3, 0.03), (2e-3, 0.02)]))
    assert level == pytest.approx(0.025, rel=1e-9)
    assert drift == pytest.approx(-0.010, rel=1e-9)


def test_parked_level_run_shorter_than_the_tail_fails():
    with pytest.raises(MeasureError, match="shorter than"):
        crossings.parked_level(mem_wave([(0, 0.05), (0.4e-3, 0.05)], end=0.4e-3))


def test_parked_level_without_mem_fails():
    wave = Wave("no mem", {"time": np.linspace(0, 2e-3, 5), "out": np.zeros(5)})
    with pytest.raises(MeasureError, match="no column 'mem'"):
        crossings.parked_level(wave)


# sigma over mean over seeds

def test_sigma_over_mean_known_answer():
    # sample sigma of 90 and 110 is 10 sqrt(2), over a mean of 100
    assert crossings.sigma_over_mean([90.0, 110.0]) == pytest.approx(0.1 * math.sqrt(2), rel=1e-12)


def test_sigma_over_mean_uses_the_sample_sigma():
    # the population sigma would read 0.5
    assert crossings.sigma_over_mean([1.0, 3.0]) == pytest.approx(math.sqrt(2) / 2, rel=1e-12)


def test_sigma_over_mean_does_not_scale_with_the_rates():
    rates = [60.0, 64.0, 70.0, 58.0]
    assert crossings.sigma_over_mean([2 * rate for rate in rates]) == pytest.approx(
        crossings.sigma_over_mean(rates), rel=1e-12)


@pytest.mark.parametrize("values", [[], [65.0], [65.0, math.nan], [65.0, math.inf], [-1.0, -3.0], [[1.0, 2.0]]])
def test_sigma_over_mean_refuses_bad_input(values):
    with pytest.raises(MeasureError):
        crossings.sigma_over_mean(values)


# margin between trip and parked mem

def test_margin_known_answer():
    assert crossings.margin_mv(180.0, 20.0) == pytest.approx(160.0)


def test_margin_is_negative_when_mem_parks_above_the_trip():
    assert crossings.margin_mv(150.0, 190.0) == pytest.approx(-40.0)


@pytest.mark.parametrize("trip, parked", [(None, 20.0), (180.0, None), (math.nan, 20.0), ("garbled", 20.0)])
def test_margin_refuses_missing_or_garbled_input(trip, parked):
    with pytest.raises(MeasureError):
        crossings.margin_mv(trip, parked)


# deck changes

def test_code1_deck_changes_seed_code_and_search():
    text = crossings.code1_deck(DECK, 17)
    assert ".option seed=17 reltol=1e-4" in text
    assert "alterparam code = 1\n" in text
    assert "tran 10n 0.0002 0 10n" in text
    assert "if tstop > 0.0002\n" in text
    assert "code 1 gave fewer than 5 membrane cycles in 200 us" in text
    assert text.count("mos_ff_mismatch") == 2


def test_code1_deck_needs_mismatch_models():
    with pytest.raises(CrossingError, match="mismatch"):
        crossings.code1_deck(DECK.replace("mos_ff_mismatch", "mos_ff"), 1)


def test_code1_deck_needs_a_seed():
    with pytest.raises(CrossingError, match="seed"):
        crossings.code1_deck(DECK.replace("seed=1 ", ""), 1)


def test_search_needs_the_test_against_the_first_run():
    with pytest.raises(CrossingError, match="tstop"):
        crossings.widen_search(DECK.replace("if tstop > 40u", "if tstop > 50u"), 200e-6)


def test_process_changes_both_model_lines_and_keeps_their_section():
    text = crossings.change(DECK, {"process": "sf"})
    assert text.count("mos_sf_mismatch") == 2 and "mos_ff" not in text


def test_process_needs_both_model_lines():
    deck = DECK.replace(".lib /pdk/models/cornerMOShv.lib mos_ff_mismatch\n", "")
    with pytest.raises(CrossingError, match="process: 1 lines"):
        crossings.change(deck, {"process": "fs"})


def test_vdd_changes_every_line_that_sets_it():
    assert crossings.change(DECK, {"vdd": 0.3}).count(".param vdd=0.3\n") == 2


def test_missing_line_fails():
    with pytest.raises(CrossingError, match="temp: no line"):
        crossings.change(DECK.replace(".temp 70\n", ""), {"temp": 70})


def test_outb_joins_every_wrdata_line_once():
    text = crossings.write_outb(DECK)
    assert "let outb = v(xdut.outb)\nwrdata wave.txt outb out mem" in text
    assert crossings.write_outb(text) == text


def test_one_thread_replaces_any_thread_count():
    text = crossings.one_thread("set num_threads=4\nset ng_nomodcheck\n")
    assert text.splitlines() == ["set num_threads=1", "set ng_nomodcheck"]


def test_command_line_refuses_one_seed(capsys):
    assert crossings.main([crossings.MISMATCH, "--seeds", "1"]) == 2
    assert "at least 2 seeds" in capsys.readouterr().err


def test_command_line_refuses_unknown_crossing(capsys):
    assert crossings.main(["nocrossing"]) == 2
    assert "unknown crossing" in capsys.readouterr().err


# failures are reported and counted

def test_failed_seed_is_reported_and_fails_the_crossing(monkeypatch, tmp_path, capsys):
    rates = {1: 80.0, 2: None, 3: 70.0}

    def figures(directory):
        rate = rates[int(directory.name.split("_")[1])]
        if rate is None:
            raise MeasureError(f"{directory}: 3 membrane intervals in the window, at least 6 needed")
        return {"rate1_khz": rate, "irregularity_pct": 0.5, "pulse_errors": 0}

    (tmp_path / "run.sp").write_text(DECK)
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    monkeypatch.setattr(crossings, "base_deck", lambda *arguments, **options: (tmp_path, tmp_path / "run.sp"))
    monkeypatch.setattr(crossings, "simulate", lambda *arguments: None)
    monkeypatch.setattr(crossings, "code1_figures", figures)
    assert crossings.run_mismatch(3) is False
    output = capsys.readouterr().out
    assert "seed 2: failed: " in output
    assert "over 2 seeds: mean_khz = 75, " in output
    assert "min_khz = 70, min_seed = 3" in output
    assert "failed = 1" in output
    assert "error: seed 2 failed: " in output


def test_crossing_that_cannot_run_fails_the_script_after_the_others(monkeypatch):
    ran = []

    def span_crossing(name):
        ran.append(name)
        return name != "ff_cap_wcs"

    def code0(name, length):
        ran.append(name)
        return True

    monkeypatch.setattr(crossings, "run_span_crossing", span_crossing)
    monkeypatch.setattr(crossings, "run_code0", code0)
    assert crossings.main(["ff_cap_wcs", "ff_70c_0v30", "code0_fs"]) == 1
    assert ran == ["ff_cap_wcs", "ff_70c_0v30", "code0_fs"]
