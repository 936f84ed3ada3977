import shutil
from pathlib import Path

import numpy as np
import pytest

from capspyk import measure
from capspyk.measure import MeasureError

CASES = Path(__file__).parent / "cases"
T0 = 1e-6
EDGE = 1e-9


# synthetic waves

def trapezoids(starts, width, rise, fall, low, high):
    points = [(0.0, low)]
    for start in starts:
        points += [(start, low), (start + rise, high), (start + rise + width, high), (start + rise + width + fall, low)]
    return points


def train(cycles, end, spikes=None, out_width=100e-9, spike_delay=20e-9, spike_width=50e-9,
          spike_rise=2e-9, spike_fall=5e-9, spike_low=0.0, spike_top=1.0,
          vddn=0.35, vddl=1.2, ivddn=2e-9, ivddl=3e-9, iref=1e-9):
    """Piecewise-linear waves sampled at their own corners, so that every crossing is exact."""
    out = trapezoids(cycles, out_width, EDGE, EDGE, 0.0, vddn)
    if spikes is None:
        spikes = [(start + spike_delay, spike_top) for start in cycles]
    spike = [(0.0, spike_low * vddl)]
    for start, top in spikes:
        spike += trapezoids([start], spike_width, spike_rise, spike_fall, spike_low * vddl, top * vddl)[1:]

    time = np.unique([0.0, T0, end] + [t for t, _ in out] + [t for t, _ in spike])
    time = time[time <= end]
    columns = {
        "time": time,
        "out": np.interp(time, *zip(*out)),
        "spike": np.interp(time, *zip(*spike)),
    }
    columns["mem"] = 0.5 * columns["out"]
    for name, value in (("vddn", vddn), ("vddl", vddl), ("ivddn", ivddn), ("ivddl", ivddl), ("iref", iref)):
        columns[name] = np.full(time.size, value, dtype=float)
    return columns


def regular(period, count, end=None, offset=0.3, **options):
    cycles = [T0 + (offset + index) * period for index in range(count)]
    return train(cycles, end if end is not None else cycles[-1] + 0.5 * period, **options)


def alternating(period, count, spread, **options):
    spans = [period * (1 + spread if index % 2 else 1 - spread) for index in range(count - 1)]
    cycles = T0 + 0.3 * period + np.concatenate(([0.0], np.cumsum(spans)))
    return train(list(cycles), cycles[-1] + 0.5 * period, **options)


def write_wave(path, columns, order=None):
    names = list(order or columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.15e")


def write_window(directory, t0=T0):
    (directory / "window.txt").write_text(f"t0 = {t0!r}\n")


def run(bench, directory):
    return measure.BENCHES[bench](directory)


def bench_dir(tmp_path, columns, t0=T0, order=None):
    write_wave(tmp_path / "wave.txt", columns, order)
    write_window(tmp_path, t0)
    return tmp_path


def write_codes(directory, rate1=100e3, rates=None, spread=None, options=None, code0_cycles=1, code0_window=500e-6):
    rates = dict(rates or {})
    spread = dict(spread or {})
    options = dict(options or {})
    for code in range(1, 16):
        period = 1 / rates.get(code, code * rate1)
        if code in spread:
            columns = alternating(period, 9, spread[code], **options.get(code, {}))
        else:
            columns = regular(period, 9, **options.get(code, {}))
        write_wave(directory / f"wave_c{code}.txt", columns)
    idle = [T0 + (index + 0.5) * code0_window / (code0_cycles + 1) for index in range(code0_cycles)]
    write_wave(directory / "wave_c0.txt", train(idle, T0 + code0_window, **options.get(0, {})))
    (directory / "window.txt").write_text("".join(f"t0_c{code} = {T0!r}\n" for code in range(16)))
    return directory


# regular train

def test_function_regular_train(tmp_path):
    # cycles every 1 us from 1.3 us on, so the 20 us window from 1 us holds 19 whole cycles
    figures = run("function", bench_dir(tmp_path, regular(1e-6, 22)))
    assert figures["rate_khz"] == pytest.approx(1000, rel=1e-6)
    assert figures["irregularity_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["good_spikes"] == 19


def test_function_irregular_train(tmp_path):
    # the window holds 19 intervals: 10 of 0.97 us and 9 of 1.03 us
    figures = run("function", bench_dir(tmp_path, alternating(1e-6, 24, 0.03)))
    mean = (10 * 0.97 + 9 * 1.03) / 19
    assert figures["irregularity_pct"] == pytest.approx(0.06 / mean * 100, rel=1e-6)
    assert figures["rate_khz"] == pytest.approx(1000 / mean, rel=1e-6)


def test_columns_in_any_order(tmp_path):
    columns = regular(1e-6, 12)
    order = ["spike", "iref", "vddl", "time", "out", "ivddl", "mem", "vddn", "ivddn"]
    figures = run("mismatch", bench_dir(tmp_path, columns, order=order))
    assert figures["rate8_khz"] == pytest.approx(1000, rel=1e-6)


def test_active_edges_energy_and_power(tmp_path):
    columns = regular(1e-6, 12, spike_rise=2e-9, spike_fall=5e-9, ivddn=2e-9, ivddl=3e-9)
    figures = run("active", bench_dir(tmp_path, columns))
    assert figures["edge_rise_ns"] == pytest.approx(1.2, rel=1e-6)
    assert figures["edge_fall_ns"] == pytest.approx(3.0, rel=1e-6)
    assert figures["rate_mhz"] == pytest.approx(1.0, rel=1e-6)
    assert figures["e_spike_fj"] == pytest.approx(0.35 * 2e-9 * 1e-6 * 1e15, rel=1e-6)
    assert figures["p_vddn_nw"] == pytest.approx(0.7, rel=1e-6)
    assert figures["p_vddl_nw"] == pytest.approx(3.6, rel=1e-6)
    assert figures["p_total_nw"] == pytest.approx(4.3, rel=1e-6)


def test_edges_with_offset_levels(tmp_path):
    columns = regular(1e-6, 12, spike_rise=4e-9, spike_fall=1e-9, spike_low=0.05, spike_top=0.95)
    rise, fall = measure.edges(measure.load_run(bench_dir(tmp_path, columns) / "wave.txt", T0))
    assert rise == pytest.approx(0.6 / 0.9 * 4e-9, rel=1e-6)
    assert fall == pytest.approx(0.6 / 0.9 * 1e-9, rel=1e-6)


def test_idle_power(tmp_path):
    columns = regular(1e-6, 3, end=20e-6, ivddn=1e-9, ivddl=0.5e-9)
    figures = run("idle", bench_dir(tmp_path, columns))
    assert figures["p_vddn_nw"] == pytest.approx(0.35, rel=1e-6)
    assert figures["p_vddl_nw"] == pytest.approx(0.6, rel=1e-6)
    assert figures["cycles"] == 3


def test_idle_power_from_ngspice_case(tmp_path):
    shutil.copy(CASES / "ngspice_wave.txt", tmp_path / "wave.txt")
    write_window(tmp_path, 0.0)
    figures = run("idle", tmp_path)
    assert figures["p_total_nw"] == pytest.approx(1.55, rel=1e-6)
    assert figures["cycles"] == 2


def test_mismatch_rate(tmp_path):
    figures = run("mismatch", bench_dir(tmp_path, regular(2.5e-6, 10)))
    assert figures["rate8_khz"] == pytest.approx(400, rel=1e-6)


# pulses at spike

def test_pulse_errors_counted_per_cycle(tmp_path):
    period = 1e-6
    cycles = [T0 + (0.3 + index) * period for index in range(12)]
    spikes = [(start + 20e-9, 1.0) for start in cycles]
    spikes[2] = (cycles[2] + 20e-9, 0.3)
    spikes[4] = (cycles[4] + 20e-9, 0.7)
    spikes.append((cycles[6] + 300e-9, 1.0))
    del spikes[8]
    columns = train(cycles, cycles[-1] + 0.5 * period, spikes=sorted(spikes))
    wave = measure.load_run(bench_dir(tmp_path, columns) / "wave.txt", T0)
    check = measure.check_spikes(wave, measure.cycle_times(wave))
    assert check.errors == 4
    assert check.good == 11 - 4
    assert min(check.tops) == pytest.approx(0.7)


def test_code0_pulse_without_cycle_is_an_error(tmp_path):
    columns = train([], 20e-6, spikes=[(5e-6, 1.0)])
    wave = measure.load_run(bench_dir(tmp_path, columns) / "wave.txt", T0)
    check = measure.check_spikes(wave, measure.cycle_times(wave))
    assert check.errors == 1
    assert check.good == 0


# codes bench

def test_codes_regular(tmp_path):
    figures = run("codes", write_codes(tmp_path, options={code: {"spike_low": 0.02, "spike_top": 0.97}
                                                          for code in range(16)}))
    assert figures["rate15_mhz"] == pytest.approx(1.5, rel=1e-6)
    assert figures["rate_c1_khz"] == pytest.approx(100, rel=1e-6)
    assert figures["rate_c8_khz"] == pytest.approx(800, rel=1e-6)
    assert figures["span"] == pytest.approx(15, rel=1e-6)
    assert figures["min_step_pct"] == pytest.approx(100 / 14, rel=1e-6)
    assert figures["irregularity_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["pulse_errors"] == 0
    assert figures["pulse_high_min_pct"] == pytest.approx(97, rel=1e-6)
    assert figures["pulse_low_max_pct"] == pytest.approx(2, rel=1e-6)
    assert figures["overhead15_ns"] == pytest.approx(101, rel=1e-6)
    assert figures["rate0_pct"] == pytest.approx(1 / 500e-6 / 100e3 * 100, rel=1e-6)


def test_codes_rate0_counts_cycles(tmp_path):
    figures = run("codes", write_codes(tmp_path, code0_cycles=3, code0_window=600e-6))
    assert figures["rate0_pct"] == pytest.approx(3 / 600e-6 / 100e3 * 100, rel=1e-6)


@pytest.mark.parametrize("spread, worst", [({3: 0.02, 12: 0.01}, 4), ({3: 0.01, 12: 0.02}, 4),
                                           ({3: 0.015, 12: 0.005}, 3), ({3: 0.005, 12: 0.015}, 3)])
def test_codes_worst_irregularity(tmp_path, spread, worst):
    assert run("codes", write_codes(tmp_path, spread=spread))["irregularity_pct"] == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("tops, worst", [({2: 0.93, 9: 0.97}, 93), ({2: 0.97, 9: 0.93}, 93)])
def test_codes_lowest_pulse_top(tmp_path, tops, worst):
    options = {code: {"spike_top": top} for code, top in tops.items()}
    assert run("codes", write_codes(tmp_path, options=options))["pulse_high_min_pct"] == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("lows, worst", [({4: 0.03, 11: 0.06}, 6), ({4: 0.06, 11: 0.03}, 6)])
def test_codes_highest_low_level(tmp_path, lows, worst):
    options = {code: {"spike_low": low} for code, low in lows.items()}
    assert run("codes", write_codes(tmp_path, options=options))["pulse_low_max_pct"] == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("bumped, worst", [({3: 3.9, 12: 12.95}, (13 / 12.95 - 1) * 100),
                                           ({3: 3.95, 12: 12.8}, (4 / 3.95 - 1) * 100)])
def test_codes_smallest_step(tmp_path, bumped, worst):
    rates = {code: value * 100e3 for code, value in bumped.items()}
    assert run("codes", write_codes(tmp_path, rates=rates))["min_step_pct"] == pytest.approx(worst, rel=1e-6)


def test_codes_falling_step_is_negative(tmp_path):
    rates = {7: 8.2 * 100e3}
    figures = run("codes", write_codes(tmp_path, rates=rates))
    assert figures["min_step_pct"] == pytest.approx((8 / 8.2 - 1) * 100, rel=1e-6)


def test_codes_missing_code(tmp_path):
    write_codes(tmp_path)
    (tmp_path / "wave_c7.txt").unlink()
    with pytest.raises(MeasureError, match=r"wave_c7\.txt: missing file"):
        run("codes", tmp_path)


def test_codes_short_code0_window(tmp_path):
    write_codes(tmp_path, code0_cycles=0, code0_window=100e-6)
    with pytest.raises(MeasureError, match="code-0 window .* too short"):
        run("codes", tmp_path)


# supply bench

def write_supply(directory, rates):
    for supply, value in rates.items():
        write_wave(directory / f"wave_v{supply}.txt", regular(1 / value, 9))
    (directory / "window.txt").write_text("".join(f"t0_v{supply} = {T0!r}\n" for supply in rates))
    return directory


@pytest.mark.parametrize("rates, worst", [({"0.300": 480e3, "0.350": 400e3, "0.400": 360e3}, 20),
                                          ({"0.300": 420e3, "0.350": 400e3, "0.400": 300e3}, 25)])
def test_supply_worst_deviation(tmp_path, rates, worst):
    figures = run("supply", write_supply(tmp_path, rates))
    assert figures["rate8_dev_pct"] == pytest.approx(worst, rel=1e-6)
    assert figures["rate_v0p350_khz"] == pytest.approx(400, rel=1e-6)
    assert figures["rate_v0p300_khz"] == pytest.approx(rates["0.300"] / 1e3, rel=1e-6)


def test_supply_needs_reference(tmp_path):
    write_supply(tmp_path, {"0.300": 400e3, "0.400": 400e3})
    with pytest.raises(MeasureError, match="reference supply"):
        run("supply", tmp_path)


def test_supply_needs_both_sides(tmp_path):
    write_supply(tmp_path, {"0.350": 400e3, "0.400": 400e3})
    with pytest.raises(MeasureError, match="both sides"):
        run("supply", tmp_path)


def test_supply_file_without_voltage(tmp_path):
    write_supply(tmp_path, {"0.300": 400e3, "0.350": 400e3, "0.400": 400e3})
    write_wave(tmp_path / "wave_vlow.txt", regular(2.5e-6, 9))
    with pytest.raises(MeasureError, match="no supply voltage"):
        run("supply", tmp_path)


# start-up bench

def startup_wave(pulses):
    time = np.unique(np.concatenate(([0.0, 10e-6, 40e-6], [start + offset for start, _ in pulses
                                                            for offset in (0, 2e-9, 102e-9, 104e-9)])))
    vddl = np.interp(time, [0, 10e-6], [0, 1.2])
    spike = np.interp(time, *zip(*trapezoids_at(pulses)))
    columns = train([], 40e-6)
    columns.update(time=time, vddl=vddl, spike=spike, out=np.zeros(time.size), mem=np.zeros(time.size))
    for name in ("vddn", "ivddn", "ivddl", "iref"):
        columns[name] = np.full(time.size, columns[name][0])
    return columns


def trapezoids_at(pulses):
    points = [(0.0, 0.0)]
    for start, top in pulses:
        points += [(start, 0.0), (start + 2e-9, top), (start + 102e-9, top), (start + 104e-9, 0.0)]
    return points


def test_startup_first_full_pulse(tmp_path):
    columns = startup_wave([(4e-6, 1.2), (15e-6, 0.8), (20e-6, 1.2), (25e-6, 1.2)])
    write_wave(tmp_path / "wave.txt", columns)
    figures = run("startup", tmp_path)
    assert figures["first_spike_us"] == pytest.approx(20.001, rel=1e-9)


def test_startup_without_full_pulse(tmp_path):
    write_wave(tmp_path / "wave.txt", startup_wave([(4e-6, 1.2), (15e-6, 0.8)]))
    with pytest.raises(MeasureError, match="no full-swing spike pulse"):
        run("startup", tmp_path)


# window and settling

def test_unsettled_iref(tmp_path):
    columns = regular(1e-6, 12)
    columns["iref"] = 1e-9 * (1 - 0.1 * np.exp(-columns["time"] / 40e-6))
    with pytest.raises(MeasureError, match="iref not settled"):
        run("mismatch", bench_dir(tmp_path, columns))


def test_iref_within_one_percent_passes(tmp_path):
    columns = regular(1e-6, 12)
    columns["iref"] = 1e-9 * (1 - 0.008 * np.exp(-columns["time"] / 40e-6))
    assert run("mismatch", bench_dir(tmp_path, columns))["rate8_khz"] == pytest.approx(1000, rel=1e-6)


def test_negative_iref(tmp_path):
    columns = regular(1e-6, 12, iref=-1e-9)
    with pytest.raises(MeasureError, match="positive current"):
        run("mismatch", bench_dir(tmp_path, columns))


def test_too_few_intervals(tmp_path):
    with pytest.raises(MeasureError, match="5 membrane intervals .* at least 6"):
        run("mismatch", bench_dir(tmp_path, regular(1e-6, 6)))


def test_function_counts_a_slow_neuron_low(tmp_path):
    # five cycles 4 us apart fall in the 20 us window, so four whole cycles count
    figures = run("function", bench_dir(tmp_path, regular(4e-6, 6, end=25e-6)))
    assert figures["good_spikes"] == 4
    assert "rate_khz" not in figures


def test_function_window_needs_20_us(tmp_path):
    with pytest.raises(MeasureError, match="before the window"):
        run("function", bench_dir(tmp_path, regular(1e-6, 12)))


def test_too_few_intervals_in_ngspice_case(tmp_path):
    shutil.copy(CASES / "ngspice_wave.txt", tmp_path / "wave.txt")
    write_window(tmp_path, 0.0)
    with pytest.raises(MeasureError, match="1 membrane intervals"):
        run("mismatch", tmp_path)


def test_neuron_stops_mid_window(tmp_path):
    with pytest.raises(MeasureError, match="not steady"):
        run("function", bench_dir(tmp_path, regular(1e-6, 10, end=30e-6)))


def test_neuron_starts_late(tmp_path):
    with pytest.raises(MeasureError, match="not steady"):
        run("mismatch", bench_dir(tmp_path, regular(1e-6, 10, offset=8)))


def test_t0_past_end(tmp_path):
    with pytest.raises(MeasureError, match="past the end"):
        run("function", bench_dir(tmp_path, regular(1e-6, 10), t0=1e-3))


def test_negative_supply_current(tmp_path):
    with pytest.raises(MeasureError, match="sign of ivddn"):
        run("active", bench_dir(tmp_path, regular(1e-6, 12, ivddn=-2e-9)))


def test_negative_logic_current(tmp_path):
    with pytest.raises(MeasureError, match="sign of ivddl"):
        run("idle", bench_dir(tmp_path, regular(1e-6, 3, end=20e-6, ivddl=-1e-9)))


def test_no_full_pulse_for_edges(tmp_path):
    with pytest.raises(MeasureError, match="no full-swing spike pulse"):
        run("active", bench_dir(tmp_path, regular(1e-6, 12, spike_top=0.6)))


# broken inputs

def case_dir(tmp_path, name, window="t0 = 0\n"):
    shutil.copy(CASES / name, tmp_path / "wave.txt")
    (tmp_path / "window.txt").write_text(window)
    return tmp_path


@pytest.mark.parametrize("name, message", [
    ("empty_wave.txt", "empty file"),
    ("garbled_wave.txt", r":3: garbled line .* not a number"),
    ("nan_wave.txt", ":3: out is nan"),
    ("short_row_wave.txt", ":3: garbled line, 5 fields for 6 columns"),
    ("unnamed_column_wave.txt", "no column 'out'"),
    ("header_only_wave.txt", "header but no data"),
    ("backwards_wave.txt", "time runs backwards"),
    ("repeated_column_wave.txt", "repeated column"),
    ("no_time_wave.txt", "no column 'time'"),
    ("inf_wave.txt", ":3: ivddn is inf"),
])
def test_broken_wave(tmp_path, name, message):
    with pytest.raises(MeasureError, match=message):
        run("mismatch", case_dir(tmp_path, name))


@pytest.mark.parametrize("name, message", [
    ("window_garbled.txt", "garbled line 't0 = 4.5E-09 s'"),
    ("window_no_t0.txt", "no line 't0 = seconds'"),
])
def test_broken_window(tmp_path, name, message):
    bench_dir(tmp_path, regular(1e-6, 12))
    shutil.copy(CASES / name, tmp_path / "window.txt")
    with pytest.raises(MeasureError, match=message):
        run("function", tmp_path)


def test_missing_wave(tmp_path):
    write_window(tmp_path)
    with pytest.raises(MeasureError, match=r"wave\.txt: missing file"):
        run("active", tmp_path)


def test_missing_window(tmp_path):
    write_wave(tmp_path / "wave.txt", regular(1e-6, 12))
    with pytest.raises(MeasureError, match=r"window\.txt: missing file"):
        run("function", tmp_path)


def test_missing_current_column(tmp_path):
    columns = regular(1e-6, 12)
    del columns["ivddl"]
    with pytest.raises(MeasureError, match="no column 'ivddl'"):
        run("active", bench_dir(tmp_path, columns))


# command line

def test_main_prints_figures(tmp_path, capsys):
    assert measure.main(["function", str(bench_dir(tmp_path, regular(1e-6, 22)))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["good_spikes", "cycles", "rate_khz", "irregularity_pct"]
    assert printed["good_spikes"] == "19"
    assert float(printed["rate_khz"]) == pytest.approx(1000, rel=1e-6)
    assert float(printed["irregularity_pct"]) == pytest.approx(0, abs=1e-6)


def test_main_fails_on_broken_input(tmp_path, capsys):
    assert measure.main(["function", str(case_dir(tmp_path, "nan_wave.txt"))]) == 1
    error = capsys.readouterr().err
    assert "capspyk.measure function: error:" in error and "out is nan" in error


def test_main_fails_on_missing_directory(tmp_path, capsys):
    assert measure.main(["function", str(tmp_path / "absent")]) == 1
    assert "no such directory" in capsys.readouterr().err


def test_main_rejects_unknown_bench(capsys):
    assert measure.main(["speed", "."]) == 2
    assert "usage" in capsys.readouterr().err


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_dir(tmp_path, regular(2.5e-6, 10))))
    assert measure.main(["mismatch"]) == 0
    assert capsys.readouterr().out == "rate8_khz = 400\n"


def test_coupling_ripple_on_iref_averages_out(tmp_path):
    columns = regular(1e-6, 12)
    columns["iref"] = 1e-9 * (1 + np.sin(2 * np.pi * columns["time"] / 1e-6))
    assert run("mismatch", bench_dir(tmp_path, columns))["rate8_khz"] == pytest.approx(1e3, rel=1e-6)


def test_ripple_does_not_hide_a_drift(tmp_path):
    columns = regular(1e-6, 12)
    time = columns["time"]
    columns["iref"] = 1e-9 * (1 + np.sin(2 * np.pi * time / 1e-6) - 0.2 * np.exp(-time / 40e-6))
    with pytest.raises(MeasureError, match="iref not settled"):
        run("mismatch", bench_dir(tmp_path, columns))


def test_codes_window_without_its_code(tmp_path):
    write_codes(tmp_path)
    (tmp_path / "window.txt").write_text("".join(f"t0_c{code} = {T0!r}\n" for code in range(15)))
    with pytest.raises(MeasureError, match="no line 't0_c15 = seconds'"):
        run("codes", tmp_path)


def test_codes_windows_are_per_code(tmp_path):
    write_codes(tmp_path)
    late = T0 + 50e-6
    lines = [f"t0_c{code} = {(late if code == 1 else T0)!r}\n" for code in range(16)]
    (tmp_path / "window.txt").write_text("".join(lines))
    with pytest.raises(MeasureError, match="wave_c1.txt: .* membrane intervals"):
        run("codes", tmp_path)


def test_span_bench(tmp_path):
    write_codes(tmp_path, rate1=40e3, rates={15: 500e3})
    figures = run("span", tmp_path)
    assert figures["rate1_khz"] == pytest.approx(40, rel=1e-6)
    assert figures["rate15_mhz"] == pytest.approx(0.5, rel=1e-6)
    assert figures["span"] == pytest.approx(12.5, rel=1e-6)
    assert figures["pulse_errors"] == 0


def test_low_level_ignores_an_edge_cut_by_the_window(tmp_path):
    period = 1e-6
    cycles = [T0 + (0.3 + index) * period for index in range(9)]
    # the window ends 4 ns into the last falling edge, with the spike at 20 % of vddl
    end = cycles[-1] + 20e-9 + 2e-9 + 50e-9 + 4e-9
    columns = train(cycles, end)
    figures = run("codes", write_codes(tmp_path))
    assert figures["pulse_low_max_pct"] == pytest.approx(0.0, abs=1e-9)
    write_wave(tmp_path / "wave_c5.txt", columns)
    assert run("codes", tmp_path)["pulse_low_max_pct"] == pytest.approx(0.0, abs=1e-9)


def test_low_level_between_pulses_is_caught(tmp_path):
    write_codes(tmp_path, options={7: {"spike_low": 0.12}})
    assert run("codes", tmp_path)["pulse_low_max_pct"] == pytest.approx(12, rel=1e-6)
