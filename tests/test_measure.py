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
          vddn=0.35, vddl=1.2, ivddn=2e-9, ivddl=3e-9, iload=0.0, iref=1e-9, **ramp):
    """Piecewise-linear waves sampled at their own corners, so that every crossing is exact."""
    out = trapezoids(cycles, out_width, EDGE, EDGE, 0.0, vddn)
    if spikes is None:
        spikes = [(start + spike_delay, spike_top) for start in cycles]
    spike = [(0.0, spike_low * vddl)]
    for start, top in spikes:
        spike += trapezoids([start], spike_width, spike_rise, spike_fall, spike_low * vddl, top * vddl)[1:]
    outb, mem = membrane(cycles, vddn, out_width, spike_delay, **ramp)

    time = np.unique([0.0, T0, end] + [t for wave in (out, spike, outb, mem) for t, _ in wave])
    time = time[time <= end]
    columns = {"time": time}
    for name, points in (("out", out), ("outb", outb), ("mem", mem), ("spike", spike)):
        columns[name] = np.interp(time, *zip(*points))
    for name, value in (("vddn", vddn), ("vddl", vddl), ("ivddn", ivddn), ("ivddl", ivddl), ("iload", iload),
                        ("iref", iref)):
        columns[name] = np.full(time.size, value, dtype=float)
    return columns


def membrane(cycles, vddn, out_width, spike_delay, mem_low=-0.02, mem_trip=0.15, trip_lead=10e-9,
             ramp_delay=200e-9):
    """Outb falls trip_lead before out rises, and mem ramps linearly from mem_low, starting ramp_delay
    after the spike of the cycle before, to mem_trip at the fall of outb."""
    outb = [(0.0, vddn)]
    for start in cycles:
        outb += trapezoids([start - trip_lead], out_width + trip_lead, EDGE, EDGE, vddn, 0.0)[1:]
    mem = [(0.0, mem_low)]
    for index, start in enumerate(cycles):
        trip = start - trip_lead + EDGE / 2
        if index:
            ramp_start = cycles[index - 1] + spike_delay + ramp_delay
        else:
            ramp_start = EDGE / 2
            if len(cycles) > 1:
                ramp_start = max(trip - (cycles[1] - cycles[0] - spike_delay - ramp_delay), ramp_start)
        mem += [(ramp_start, mem_low), (trip, mem_trip), (start + EDGE, mem_trip + 0.1),
                (start + spike_delay + ramp_delay / 2, mem_low)]
    return outb, mem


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


def write_codes(directory, rate1=100e3, rates=None, spread=None, options=None, code0_cycles=1, code0_window=1000e-6):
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
    # three cycles, then mem stays at its low level from 3.42 us on
    columns = regular(1e-6, 3, end=1.5e-3, ivddn=1e-9, ivddl=0.5e-9)
    figures = run("idle", bench_dir(tmp_path, columns))
    assert figures["p_vddn_nw"] == pytest.approx(0.35, rel=1e-6)
    assert figures["p_vddl_nw"] == pytest.approx(0.6, rel=1e-6)
    assert figures["park_us"] == pytest.approx(3.42, rel=1e-9)
    assert figures["cycles"] == 0


def test_idle_power_from_ngspice_case(tmp_path):
    # mem rises by 8 mV over the first 100 us, sampled every 10 us
    shutil.copy(CASES / "ngspice_idle_wave.txt", tmp_path / "wave.txt")
    figures = run("idle", tmp_path)
    assert figures["park_us"] == pytest.approx(90, rel=1e-9)
    assert figures["mem_mv"] == pytest.approx(7.996, rel=1e-6)
    assert figures["p_total_nw"] == pytest.approx(1.9, rel=1e-6)
    assert figures["p_load_nw"] == pytest.approx(0.48, rel=1e-6)
    assert figures["p_ref_nw"] == pytest.approx(0.35, rel=1e-6)
    assert figures["p_ip_nw"] == pytest.approx(1.07, rel=1e-6)
    assert figures["cycles"] == 0


def idle_columns(mem_points, end, **options):
    columns = train([], end, **options)
    time = np.unique(np.concatenate((columns["time"], [t for t, _ in mem_points])))
    columns = {name: np.interp(time, columns["time"], values) for name, values in columns.items()}
    columns["mem"] = np.interp(time, *zip(*mem_points))
    return columns


def test_idle_window_opens_once_mem_parks(tmp_path):
    # the vddn current halves at 90 us, before mem parks at 100 us
    columns = idle_columns([(0.0, 0.0), (100e-6, 10e-3)], 1.2e-3)
    columns["ivddn"] = np.where(columns["time"] < 90e-6, 4e-9, 2e-9)
    figures = run("idle", bench_dir(tmp_path, columns))
    assert figures["park_us"] == pytest.approx(100, rel=1e-9)
    assert figures["mem_mv"] == pytest.approx(10, rel=1e-6)
    assert figures["p_vddn_nw"] == pytest.approx(0.7, rel=1e-6)


@pytest.mark.parametrize("creep, parked", [(0.8e-3, True), (1.2e-3, False)])
def test_idle_parking_limit(tmp_path, creep, parked):
    # mem creeps at a steady rate for 3 ms, so it parks at once or never
    columns = idle_columns([(0.0, 0.0), (3e-3, 3 * creep)], 3e-3)
    if parked:
        assert run("idle", bench_dir(tmp_path, columns))["park_us"] == 0
    else:
        with pytest.raises(MeasureError, match="mem never parks"):
            run("idle", bench_dir(tmp_path, columns))


def test_idle_needs_a_whole_window_after_parking(tmp_path):
    # mem parks at 0.5 ms, and the run ends 0.9 ms later
    columns = idle_columns([(0.0, 0.0), (0.5e-3, 20e-3)], 1.4e-3)
    with pytest.raises(MeasureError, match="mem never parks"):
        run("idle", bench_dir(tmp_path, columns))


def test_idle_load_share(tmp_path):
    columns = regular(1e-6, 3, end=1.5e-3, ivddn=2e-9, ivddl=3e-9, iload=1.5e-9, iref=1e-9)
    figures = run("idle", bench_dir(tmp_path, columns))
    assert figures["p_total_nw"] == pytest.approx(4.3, rel=1e-6)
    assert figures["p_load_nw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["p_ref_nw"] == pytest.approx(0.35, rel=1e-6)
    assert figures["p_ip_nw"] == pytest.approx(2.15, rel=1e-6)


def test_active_load_share(tmp_path):
    columns = regular(1e-6, 12, ivddn=2e-9, ivddl=3e-9, iload=1e-9, iref=0.5e-9)
    figures = run("active", bench_dir(tmp_path, columns))
    assert figures["p_total_nw"] == pytest.approx(4.3, rel=1e-6)
    assert figures["p_load_nw"] == pytest.approx(1.2, rel=1e-6)
    assert figures["p_ref_nw"] == pytest.approx(0.175, rel=1e-6)
    assert figures["p_ip_nw"] == pytest.approx(2.925, rel=1e-6)


def test_negative_load_current(tmp_path):
    with pytest.raises(MeasureError, match="sign of iload"):
        run("active", bench_dir(tmp_path, regular(1e-6, 12, iload=-1e-9)))


def test_load_above_its_supply(tmp_path):
    with pytest.raises(MeasureError, match="load buffer .* draws more than its supply"):
        run("active", bench_dir(tmp_path, regular(1e-6, 12, ivddl=1e-9, iload=2e-9)))


def test_mismatch_rate(tmp_path):
    figures = run("mismatch", bench_dir(tmp_path, regular(2.5e-6, 10)))
    assert figures["rate8_khz"] == pytest.approx(400, rel=1e-6)


# restart bench

RELEASE_DELAY = 300e-9


def restart_columns(residuals, period=10e-6, vddn=0.3, vddl=1.08, out_width=100e-9, trip_lead=10e-9):
    """o1 goes to vddn at each trip and stands at residuals[k] for 50 ns from the rise of levelb
    after cycle k, then decays to vss over 500 ns."""
    cycles = [T0 + (0.3 + index) * period for index in range(len(residuals))]
    columns = train(cycles, cycles[-1] + 0.5 * period, vddn=vddn, vddl=vddl, out_width=out_width,
                    trip_lead=trip_lead)
    levelb = [(0.0, vddl)]
    o1 = [(0.0, 0.0)]
    for start, residual in zip(cycles, residuals):
        release = start + out_width + RELEASE_DELAY
        levelb += trapezoids([start + 30e-9], release - start - 30e-9 - EDGE, EDGE, EDGE, vddl, 0.0)[1:]
        o1 += [(start - trip_lead, 0.0), (start, vddn), (start + out_width, vddn), (release, residual),
               (release + 50e-9, residual), (release + 550e-9, 0.0)]
    time = np.unique(np.concatenate((columns["time"], [t for t, _ in levelb + o1])))
    time = time[time <= columns["time"][-1]]
    merged = {name: np.interp(time, columns["time"], values) for name, values in columns.items() if name != "time"}
    merged["levelb"] = np.interp(time, *zip(*levelb))
    merged["o1"] = np.interp(time, *zip(*o1))
    merged["time"] = time
    return merged


def restart_dir(directory, residuals, **options):
    write_wave(directory / "wave.txt", restart_columns(residuals, **options),
               ["time", "out", "outb", "o1", "levelb", "vddn", "vddl"])
    return directory


def test_restart_rate_and_o1(tmp_path):
    figures = run("restart", restart_dir(tmp_path, [0.0, 0.004, 0.02, 0.0, 0.01]))
    assert figures["rate1_khz"] == pytest.approx(100, rel=1e-6)
    assert figures["o1_high_mv"] == pytest.approx(20, rel=1e-6)
    assert figures["cycles"] == 5


@pytest.mark.parametrize("residuals", [[0.012, 0.0, 0.003, 0.0], [0.0, 0.003, 0.0, 0.012]])
def test_restart_highest_o1_in_either_order(tmp_path, residuals):
    assert run("restart", restart_dir(tmp_path, residuals))["o1_high_mv"] == pytest.approx(12, rel=1e-6)


def test_restart_o1_during_the_pulse_is_not_counted(tmp_path):
    # o1 stands at vddn through every trip and pulse, before the interlock releases
    figures = run("restart", restart_dir(tmp_path, [0.0] * 5, period=5e-6))
    assert figures["o1_high_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rate1_khz"] == pytest.approx(200, rel=1e-6)


def test_restart_o1_left_high_until_the_next_trip(tmp_path):
    columns = restart_columns([0.0] * 5)
    # o1 held at 0.22 V from the second release to the end of the run, as in a seed that fires
    # without the dac
    second = T0 + 1.3 * 10e-6 + 100e-9 + RELEASE_DELAY
    columns["o1"] = np.where(columns["time"] >= second, np.maximum(columns["o1"], 0.22), columns["o1"])
    write_wave(tmp_path / "wave.txt", columns)
    assert run("restart", tmp_path)["o1_high_mv"] == pytest.approx(220, rel=1e-6)


def test_restart_needs_four_cycles(tmp_path):
    with pytest.raises(MeasureError, match="3 membrane cycles in the run, at least 4 needed"):
        run("restart", restart_dir(tmp_path, [0.0] * 3))


def test_restart_needs_a_release(tmp_path):
    columns = restart_columns([0.0] * 5)
    columns["levelb"] = np.zeros_like(columns["time"])
    write_wave(tmp_path / "wave.txt", columns)
    with pytest.raises(MeasureError, match="levelb never rises"):
        run("restart", tmp_path)


def test_restart_needs_o1(tmp_path):
    columns = restart_columns([0.0] * 5)
    del columns["o1"]
    write_wave(tmp_path / "wave.txt", columns)
    with pytest.raises(MeasureError, match="no column 'o1'"):
        run("restart", tmp_path)


def test_restart_missing_and_garbled_wave(tmp_path):
    with pytest.raises(MeasureError, match=r"wave\.txt: missing file"):
        run("restart", tmp_path)
    shutil.copy(CASES / "garbled_wave.txt", tmp_path / "wave.txt")
    with pytest.raises(MeasureError, match=r":3: garbled line"):
        run("restart", tmp_path)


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
    assert figures["rate0_pct"] == pytest.approx(1 / 1000e-6 / 100e3 * 100, rel=1e-6)


def test_codes_rate0_counts_cycles(tmp_path):
    figures = run("codes", write_codes(tmp_path, code0_cycles=3, code0_window=900e-6))
    assert figures["rate0_pct"] == pytest.approx(3 / 900e-6 / 100e3 * 100, rel=1e-6)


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


def test_codes_code0_window_of_80_code1_periods(tmp_path):
    # 5 % of 100 kHz gives 3.95 cycles in 790 us and 4.05 in 810 us
    write_codes(tmp_path, code0_cycles=4, code0_window=790e-6)
    with pytest.raises(MeasureError, match="gives 3.95 cycles in it and at least 4 are needed"):
        run("codes", tmp_path)
    write_codes(tmp_path, code0_cycles=4, code0_window=810e-6)
    assert run("codes", tmp_path)["rate0_pct"] == pytest.approx(4 / 810e-6 / 100e3 * 100, rel=1e-6)


def test_codes_code0_at_six_percent_fails_the_row(tmp_path):
    figures = run("codes", write_codes(tmp_path, code0_cycles=6, code0_window=1000e-6))
    assert figures["rate0_pct"] == pytest.approx(6, rel=1e-6)
    assert figures["rate0_pct"] > 5


def lone_code0_cycle(code0_window=1000e-6):
    return T0 + 0.5 * code0_window / 2


@pytest.mark.parametrize("spikes", [[], [(0, 1.0), (300e-9, 1.0)], [(0, 0.7)]])
def test_codes_lone_code0_cycle_is_judged(tmp_path, spikes):
    start = lone_code0_cycle()
    options = {0: {"spikes": [(start + 20e-9 + offset, top) for offset, top in spikes]}}
    assert run("codes", write_codes(tmp_path, options=options))["pulse_errors"] == 1


def test_codes_code0_pulse_top_and_low_level_count(tmp_path):
    options = {0: {"spike_top": 0.92, "spike_low": 0.07}}
    figures = run("codes", write_codes(tmp_path, code0_cycles=2, options=options))
    assert figures["pulse_high_min_pct"] == pytest.approx(92, rel=1e-6)
    assert figures["pulse_low_max_pct"] == pytest.approx(7, rel=1e-6)
    assert figures["pulse_errors"] == 0


def regular_cycles(period, count=9):
    return [T0 + (0.3 + index) * period for index in range(count)]


@pytest.mark.parametrize("extra", [None, 300e-9])
def test_codes_last_cycle_is_judged(tmp_path, extra):
    cycles = regular_cycles(1 / 500e3)
    spikes = [(start + 20e-9, 1.0) for start in cycles[:-1]]
    if extra is not None:
        spikes += [(cycles[-1] + 20e-9, 1.0), (cycles[-1] + extra, 1.0)]
    figures = run("codes", write_codes(tmp_path, options={5: {"spikes": spikes}}))
    assert figures["pulse_errors"] == 1


def test_cycle_under_way_at_the_window_end(tmp_path):
    # out rose 10 ns before the end and its pulse is still to come, so the cycle is left out,
    # while out stuck high for 2.5 us at the end is judged as a missing pulse
    cycles = regular_cycles(1e-6, 10)
    spikes = [(start + 20e-9, 1.0) for start in cycles[:-1]]
    wave = measure.load_run(bench_dir(tmp_path, train(cycles, cycles[-1] + 10e-9, spikes=spikes)) / "wave.txt", T0)
    assert measure.check_spikes(wave, measure.cycle_times(wave)).errors == 0
    stuck = train(cycles, cycles[-1] + 2.5e-6, spikes=spikes)
    stuck["out"] = np.where(stuck["time"] >= cycles[-1] + EDGE, 0.35, stuck["out"])
    wave = measure.load_run(bench_dir(tmp_path, stuck) / "wave.txt", T0)
    check = measure.check_spikes(wave, measure.cycle_times(wave))
    assert check.errors == 1
    assert check.faults[0].describe() == f"cycle 10 at {(cycles[-1] + EDGE / 2) * 1e6:.6g} us gave no pulse"


def test_cycle_under_way_as_the_window_opens(tmp_path):
    # the window opens between the rise of out and its pulse, which belongs to the cycle before
    cycles = regular_cycles(1e-6, 10)
    columns = train(cycles, cycles[-1] + 0.5e-6)
    wave = measure.load_run(bench_dir(tmp_path, columns) / "wave.txt", cycles[0] + 10e-9)
    assert measure.check_spikes(wave, measure.cycle_times(wave)).errors == 0
    wave = measure.load_run(tmp_path / "wave.txt", cycles[0] + 0.2e-6)
    assert measure.check_spikes(wave, measure.cycle_times(wave)).errors == 0


def spike_check(tmp_path, extra):
    cycles = regular_cycles(1e-6, 10)
    spikes = sorted([(start + 20e-9, 1.0) for start in cycles] + [(cycles[4] + 400e-9, top) for top in extra])
    wave = measure.load_run(bench_dir(tmp_path, train(cycles, cycles[-1] + 0.5e-6, spikes=spikes)) / "wave.txt", T0)
    return measure.check_spikes(wave, measure.cycle_times(wave))


@pytest.mark.parametrize("top, errors", [(0.09, 0), (0.11, 1), (0.49, 1), (0.51, 1), (0.89, 1), (0.91, 1)])
def test_extra_pulse_thresholds(tmp_path, top, errors):
    # a bump between pulses is a pulse error from 10 % of vddl on
    check = spike_check(tmp_path, [top])
    assert check.errors == errors
    assert check.good == 9 - errors


def test_low_level_just_below_the_partial_level(tmp_path):
    check = spike_check(tmp_path, [0.09])
    assert check.low == pytest.approx(0.09, rel=1e-6)


@pytest.mark.parametrize("top, errors", [(0.49, 1), (0.51, 1), (0.89, 1), (0.91, 0)])
def test_pulse_top_thresholds(tmp_path, top, errors):
    cycles = regular_cycles(1e-6, 10)
    spikes = [(start + 20e-9, top if index == 3 else 1.0) for index, start in enumerate(cycles)]
    wave = measure.load_run(bench_dir(tmp_path, train(cycles, cycles[-1] + 0.5e-6, spikes=spikes)) / "wave.txt", T0)
    check = measure.check_spikes(wave, measure.cycle_times(wave))
    assert check.errors == errors
    assert [fault.text for fault in check.faults] == ["gave a partial pulse"] * errors


def test_codes_step_from_code_1_to_2_counts(tmp_path):
    figures = run("codes", write_codes(tmp_path, rates={2: 1.01 * 100e3}))
    assert figures["min_step_pct"] == pytest.approx(1, rel=1e-6)


def test_codes_charge_terms(tmp_path):
    # code 15 at 1.5 MHz with mem from 0 to 0.12 V and iref 1.2 nA, code 1 at 100 kHz with mem
    # from -0.02 to 0.15 V and iref 1 nA
    options = {15: {"mem_low": 0.0, "mem_trip": 0.12, "iref": 1.2e-9}}
    figures = run("codes", write_codes(tmp_path, options=options))

    # outb falls 9.5 ns before out crosses, the spike crosses 21 ns after it and the ramp starts
    # 220 ns after the rise of out
    before, after = 30.5e-9, 199e-9
    for code, period, low, trip, current in ((15, 1 / 1.5e6, 0.0, 0.12, 1.8e-9), (1, 1e-5, -0.02, 0.15, 0.1e-9)):
        ramp = period - before - after
        slope = (trip - low) / ramp
        assert figures[f"vtrip_c{code}_mv"] == pytest.approx(trip * 1e3, rel=1e-6)
        assert figures[f"vlow_c{code}_mv"] == pytest.approx(low * 1e3, rel=1e-6)
        assert figures[f"slope_c{code}_mv_us"] == pytest.approx(slope * 1e-3, rel=1e-6)
        assert figures[f"idac_c{code}_na"] == pytest.approx(current * 1e9, rel=1e-6)
        assert figures[f"cmem_c{code}_ff"] == pytest.approx(current / slope * 1e15, rel=1e-6)
        assert figures[f"q_c{code}_fc"] == pytest.approx(current * ramp * 1e15, rel=1e-6)
        assert figures[f"ramp_c{code}_us"] == pytest.approx(ramp * 1e6, rel=1e-6)
        assert figures[f"overhead_c{code}_us"] == pytest.approx((before + after) * 1e6, rel=1e-6)
        assert figures[f"overhead_before_c{code}_us"] == pytest.approx(before * 1e6, rel=1e-6)
        assert figures[f"overhead_after_c{code}_us"] == pytest.approx(after * 1e6, rel=1e-6)
    assert figures["q_c15_fc"] == pytest.approx(1.8e-9 * (1 / 1.5e6 - 229.5e-9) * 1e15, rel=1e-6)


def test_codes_charge_needs_outb(tmp_path):
    write_codes(tmp_path)
    columns = regular(1 / 1.5e6, 9)
    del columns["outb"]
    write_wave(tmp_path / "wave_c15.txt", columns)
    with pytest.raises(MeasureError, match="wave_c15.txt: no column 'outb'"):
        run("codes", tmp_path)


def test_codes_static_trip(tmp_path):
    # trips of codes 1 to 4 on the line 100 mV + 300 ns times the ramp slope, with mem from -20 mV
    # and a ramp of the period less 229.5 ns
    static, delay, low = 0.1, 300e-9, -0.02
    options = {}
    for code in (1, 2, 3, 4):
        ramp = 1 / (code * 100e3) - 229.5e-9
        options[code] = {"mem_trip": (static * ramp - delay * low) / (ramp - delay)}
    figures = run("codes", write_codes(tmp_path, options=options))
    assert figures["vtrip_static_mv"] == pytest.approx(100, rel=1e-6)
    assert figures["trip_delay_ns"] == pytest.approx(300, rel=1e-6)


def test_codes_static_trip_of_equal_trips(tmp_path):
    figures = run("codes", write_codes(tmp_path))
    assert figures["vtrip_static_mv"] == pytest.approx(150, rel=1e-6)
    assert figures["trip_delay_ns"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("codes", [(1, 2, 3, 4), (4, 3, 2, 1), (2, 4, 1, 3)])
def test_static_trip_least_squares(codes):
    # the line through (1, 100), (2, 130), (3, 140), (4, 170), slopes in 10 mV/us and trips in mV,
    # is 80 mV at zero slope and rises 22 mV per 10 mV/us, which is 2.2 us
    points = {1: (10e3, 0.100), 2: (20e3, 0.130), 3: (30e3, 0.140), 4: (40e3, 0.170)}
    trip, delay = measure.static_trip({code: points[code] for code in codes})
    assert trip == pytest.approx(0.080, rel=1e-9)
    assert delay == pytest.approx(2.2e-6, rel=1e-9)


@pytest.mark.parametrize("points, message", [
    ({1: (10e3, 0.1)}, "the static trip needs the ramps of at least 2 codes, 1 given"),
    ({}, "at least 2 codes, 0 given"),
    ({1: (10e3, 0.1), 2: (15e3, 0.12), 3: (19e3, 0.13)}, "span only 1.9 times, at least 2 needed"),
    ({1: (10e3, 0.1), 2: (10e3, 0.12)}, "span only 1 times"),
    ({1: (10e3, 0.1), 2: (-20e3, 0.12)}, "a ramp slope of codes \\[1, 2\\] is not positive"),
    ({1: (10e3, 0.1), 2: (20e3, float("nan"))}, "not a number"),
])
def test_static_trip_degenerate(points, message):
    with pytest.raises(MeasureError, match=message):
        measure.static_trip(points)


def test_codes_garbled_trip_code(tmp_path):
    write_codes(tmp_path)
    shutil.copy(CASES / "garbled_wave.txt", tmp_path / "wave_c3.txt")
    with pytest.raises(MeasureError, match=r"wave_c3\.txt:3: garbled line"):
        run("codes", tmp_path)


def test_codes_trip_code_without_mem(tmp_path):
    write_codes(tmp_path)
    columns = regular(1 / 200e3, 9)
    del columns["mem"]
    write_wave(tmp_path / "wave_c2.txt", columns)
    with pytest.raises(MeasureError, match="wave_c2.txt: no column 'mem'"):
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

def startup_dir(directory, cycles, spikes=None, end=None, ramp=1e-6, burst=5e-6, settled=1e-9):
    """Supplies ramp from 0 over ramp, and iref falls from 100 times its settled value to twice it at burst.
    Spikes are (start, width, top) with top a share of vddl at the start."""
    end = end if end is not None else cycles[-1] + 0.3e-6
    if spikes is None:
        spikes = [(start + 10e-9, 100e-9, 1.0) for start in cycles]
    supply = ([0.0, ramp], [0.0, 1.0])
    out = trapezoids(cycles, 40e-9, EDGE, EDGE, 0.0, 0.35)
    spike = [(0.0, 0.0)]
    for start, width, top in spikes:
        spike += trapezoids([start], width, 2e-9, 2e-9, 0.0, top * 1.2 * np.interp(start, *supply))[1:]
    current = [(0.0, 100 * settled), (burst, 2 * settled), (end, settled)]

    time = np.unique([t for points in (out, spike, current) for t, _ in points] + [ramp, end])
    time = time[time <= end]
    columns = {"time": time, "out": np.interp(time, *zip(*out)), "mem": np.zeros(time.size),
               "spike": np.interp(time, *zip(*spike)), "vddn": 0.35 * np.interp(time, *supply),
               "vddl": 1.2 * np.interp(time, *supply), "ivddn": np.full(time.size, 2e-9),
               "ivddl": np.full(time.size, 3e-9), "iref": np.interp(time, *zip(*current))}
    write_wave(directory / "wave.txt", columns)
    (directory / "settled.txt").write_text(f"iref = {settled!r}\n")
    return directory


def spaced(first, spacing, count):
    return [first + index * spacing for index in range(count)]


def test_startup_clean(tmp_path):
    # intervals of 0.2 us, then 0.44 us (outside 10 % of the last), then 0.46 us (inside) and 0.5 us
    cycles = spaced(1.5e-6, 0.2e-6, 13) + [4.34e-6] + spaced(4.8e-6, 0.5e-6, 21)
    figures = run("startup", startup_dir(tmp_path, cycles))
    assert figures["first_spike_us"] == pytest.approx(1.511, rel=1e-9)
    assert figures["settle_us"] == pytest.approx(4.3405, rel=1e-9)
    assert figures["cycles"] == 35

    # the cycle from 4.8 to 5.3 us is still above twice the settled iref on average
    assert figures["burst_us"] == pytest.approx(5.3005, rel=1e-9)
    assert figures["cycles_after_burst"] == 20


def test_startup_first_full_pulse_once_vddl_is_up(tmp_path):
    # the cycles at 4 and 7 us pulse at the rising vddl, which the figure does not count
    cycles = [4e-6, 7e-6] + spaced(10.5e-6, 0.5e-6, 20)
    figures = run("startup", startup_dir(tmp_path, cycles, ramp=10e-6, burst=4e-6))
    assert figures["first_spike_us"] == pytest.approx(10.511, rel=1e-9)


def test_startup_without_full_pulse(tmp_path):
    cycles = spaced(1.5e-6, 0.5e-6, 20)
    spikes = [(start + 10e-9, 100e-9, 0.8) for start in cycles]
    with pytest.raises(MeasureError, match="no full-swing spike pulse"):
        run("startup", startup_dir(tmp_path, cycles, spikes=spikes))


def test_startup_merged_pulse_fails(tmp_path):
    # out rises at 3.0, 3.1 and 3.2 us under one spike pulse, and clean cycles follow
    cycles = spaced(1.5e-6, 0.5e-6, 3) + [3.0e-6, 3.1e-6, 3.2e-6] + spaced(3.7e-6, 0.5e-6, 24)
    spikes = [(start + 10e-9, 100e-9, 1.0) for start in cycles]
    spikes[3] = (3.01e-6, 250e-9, 1.0)
    del spikes[4:6]
    with pytest.raises(MeasureError, match=r"2 pulse faults in 30 membrane cycles from power-up, "
                                           r"the first: cycle 5 at 3\.1005 us shares the pulse that rose at 3\.011 us"):
        run("startup", startup_dir(tmp_path, cycles, spikes=spikes))


def test_startup_missing_pulse_fails(tmp_path):
    cycles = spaced(1.5e-6, 0.5e-6, 30)
    spikes = [(start + 10e-9, 100e-9, 1.0) for start in cycles]
    del spikes[20]
    with pytest.raises(MeasureError, match=r"the first: cycle 21 at 11\.5005 us gave no pulse"):
        run("startup", startup_dir(tmp_path, cycles, spikes=spikes))


def test_startup_extra_pulse_fails(tmp_path):
    cycles = spaced(1.5e-6, 0.5e-6, 30)
    spikes = sorted([(start + 10e-9, 100e-9, 1.0) for start in cycles] + [(cycles[12] + 300e-9, 50e-9, 1.0)])
    with pytest.raises(MeasureError, match=r"cycle 13 at 7\.5005 us gave 2 full and 0 partial pulses"):
        run("startup", startup_dir(tmp_path, cycles, spikes=spikes))


def test_startup_pulse_before_the_first_cycle_fails(tmp_path):
    cycles = spaced(1.5e-6, 0.5e-6, 30)
    spikes = [(1.2e-6, 50e-9, 1.0)] + [(start + 10e-9, 100e-9, 1.0) for start in cycles]
    with pytest.raises(MeasureError, match=r"pulse at 1\.201 us before the first membrane cycle"):
        run("startup", startup_dir(tmp_path, cycles, spikes=spikes))


def test_startup_needs_cycles_after_the_burst(tmp_path):
    # the burst lasts until 12 us, and 7 cycles follow it
    cycles = spaced(1.5e-6, 0.5e-6, 28)
    with pytest.raises(MeasureError, match="7 membrane cycles after the start-up burst, .* at least 8"):
        run("startup", startup_dir(tmp_path, cycles, burst=12e-6, end=cycles[-1] + 0.3e-6))
    figures = run("startup", startup_dir(tmp_path, cycles + [cycles[-1] + 0.5e-6], burst=12e-6))
    assert figures["cycles_after_burst"] == 8


def test_startup_needs_settled_iref(tmp_path):
    startup_dir(tmp_path, spaced(1.5e-6, 0.5e-6, 30))
    (tmp_path / "settled.txt").unlink()
    with pytest.raises(MeasureError, match=r"settled\.txt: missing file"):
        run("startup", tmp_path)


# step bench

FIRST_SPAN = spaced(20.3e-6, 1e-6, 20)
SECOND_SPAN = spaced(60.7e-6, 1.25e-6, 16)
THIRD_SPAN = spaced(100.5e-6, 1e-6, 8)
SPANS = FIRST_SPAN + SECOND_SPAN + THIRD_SPAN

# the last falling edge lands 5 ns after the rise of out of the last cycle, 15.5 ns before its spike
CODE_EDGES = (20e-6, 40e-6, 60e-6, 80e-6, 100e-6, THIRD_SPAN[-1] + 5e-9)


def step_window(edges):
    names = [f"{'down' if index % 2 else 'up'}{index // 2 + 1}" for index in range(len(edges))]
    return "".join(f"{name} = {edge!r}\n" for name, edge in zip(names, edges))


def step_dir(directory, cycles, spikes=None, edges=CODE_EDGES, window=None, end=130e-6):
    """All four bits switch together over EDGE at each code edge, from code 0. Spikes are
    (start, width, top), with top a share of vddl."""
    cycles = sorted(cycles)
    if spikes is None:
        spikes = [(start + 20e-9, 50e-9, 1.0) for start in cycles]
    columns = train(cycles, end, spikes=[])
    spike = [(0.0, 0.0)]
    for start, width, top in spikes:
        spike += trapezoids([start], width, 2e-9, 5e-9, 0.0, top * 1.2)[1:]
    bits = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        low, high = (0.0, 1.2) if index % 2 == 0 else (1.2, 0.0)
        bits += [(edge, low), (edge + EDGE, high)]

    time = np.unique(np.concatenate((columns["time"], [t for t, _ in spike + bits])))
    time = time[time <= end]
    columns = {name: np.interp(time, columns["time"], values) for name, values in columns.items()}
    columns["spike"] = np.interp(time, *zip(*spike))
    for bit in range(4):
        columns[f"w{bit}"] = np.interp(time, *zip(*bits))
    write_wave(directory / "wave.txt", columns)

    (directory / "window.txt").write_text(step_window(edges) if window is None else window)
    return directory


def step_fault(directory):
    with pytest.raises(measure.MeasureFault) as fault:
        run("step", directory)
    return fault.value


def step_spikes(cycles, changed=None):
    """One 50 ns full pulse 20 ns after each cycle, with (start: (width, top)) in place of some."""
    changed = changed or {}
    return [(start + 20e-9, *changed.get(start, (50e-9, 1.0))) for start in sorted(cycles)]


def replace_column(directory, name, values):
    wave = measure.read_wave(directory / "wave.txt")
    columns = dict(wave.columns)
    columns[name] = values(columns["time"], columns[name])
    write_wave(directory / "wave.txt", columns)
    return directory


def test_step_clean(tmp_path):
    # the first pulses follow the rising edges at 20.0005, 60.0005 and 100.0005 us by 0.3205,
    # 0.7205 and 0.5205 us
    figures = run("step", step_dir(tmp_path, SPANS))
    assert figures["pulse_errors"] == 0
    assert figures["code0_cycles"] == 0
    assert figures["code15_cycles_min"] == 8
    assert figures["first_cycle_us"] == pytest.approx(0.7205, rel=1e-9)
    assert figures["code0_spike_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["caught_edges"] == 1
    assert figures["edge_after_out_ns"] == pytest.approx(5.0, rel=1e-6)
    assert figures["spike_after_edge_ns"] == pytest.approx(15.5, rel=1e-6)


def test_step_stopped_ramp_keeps_its_charge(tmp_path):
    # the edge at 40 us stops a ramp that stands at 4 mV, and a ramp at 250 mV there is not
    # judged either; only the caught cycle at 107.5 us must end at its reset level of -20 mV
    figures = run("step", step_dir(tmp_path, SPANS))
    assert figures["code0_mem_mv"] == pytest.approx(-20, rel=1e-9)
    directory = replace_column(step_dir(tmp_path, SPANS), "mem",
                               lambda time, values: np.where((time > 40e-6) & (time < 60e-6), 0.25, values))
    assert run("step", directory)["code0_mem_mv"] == pytest.approx(-20, rel=1e-9)


def test_step_cycle_in_code_0_after_the_allowance(tmp_path):
    # the cycle 1.5 us after the falling edge may finish, the one at 3 us may not
    fault = step_fault(step_dir(tmp_path, SPANS + [41.5e-6, 43e-6]))
    assert fault.figures["code0_cycles"] == 1
    assert fault.figures["pulse_errors"] == 0
    assert fault.figures["code0_spike_pct"] == pytest.approx(100, rel=1e-9)
    assert "2 faults over 6 code edges and 46 membrane cycles" in str(fault)
    assert "cycle 22 at 43.0005 us in the code 0 span from 40.0005 us" in str(fault)
    assert "spike at 43.0202 us reaches 100 % of vddl in the code 0 span from 40.0005 us" in str(fault)


def test_step_merged_pulse_in_code_15(tmp_path):
    # out rises again at 62.3 us under the pulse of the cycle at 61.95 us
    merged = SECOND_SPAN[1]
    spikes = step_spikes(SPANS, {merged: (500e-9, 1.0)})
    fault = step_fault(step_dir(tmp_path, SPANS + [62.3e-6], spikes=spikes))
    assert fault.figures["pulse_errors"] == 1
    assert fault.figures["code0_cycles"] == 0
    assert fault.figures["code15_cycles_min"] == 8
    assert "cycle 23 at 62.3005 us shares the pulse that rose at 61.971 us" in str(fault)


def test_step_out_still_high_after_the_allowance(tmp_path):
    # the cycle at 39.5 us gives its pulse, but out stays up past the allowance
    directory = step_dir(tmp_path, SPANS + [39.5e-6])
    replace_column(directory, "out", lambda time, out: np.where((time > 39.6e-6) & (time < 43e-6), 0.35, out))
    fault = step_fault(directory)
    assert fault.figures["code0_cycles"] == 1
    assert fault.figures["pulse_errors"] == 0
    assert "out still high at 42.0005 us, the end of the allowance in the code 0 span from 40.0005 us" in str(fault)


def test_step_spike_still_up_after_the_allowance(tmp_path):
    # out of the cycle at 41.8 us falls in time, its 300 ns pulse does not
    spikes = step_spikes(SPANS + [41.8e-6], {41.8e-6: (300e-9, 1.0)})
    fault = step_fault(step_dir(tmp_path, SPANS + [41.8e-6], spikes=spikes))
    assert fault.figures["code0_cycles"] == 0
    assert fault.figures["pulse_errors"] == 0
    assert "1 fault over" in str(fault)
    assert "spike still up at 42.0005 us, the end of the allowance in the code 0 span from 40.0005 us" in str(fault)


def test_step_cycle_stopped_at_the_falling_edge(tmp_path):
    # a cycle that the cut-off stops just after the falling edge gives no pulse, which is clean
    figures = run("step", step_dir(tmp_path, SPANS + [40.0075e-6], spikes=step_spikes(SPANS)))
    assert figures["pulse_errors"] == 0
    assert figures["stopped_cycles"] == 1
    assert figures["code0_cycles"] == 0


def test_step_cycle_without_pulse_before_the_falling_edge(tmp_path):
    # the same cycle 10 ns before the edge is still at code 15 and must give its pulse
    fault = step_fault(step_dir(tmp_path, SPANS + [39.99e-6], spikes=step_spikes(SPANS)))
    assert fault.figures["pulse_errors"] == 1
    assert fault.figures["stopped_cycles"] == 0
    assert "cycle 21 at 39.9905 us gave no pulse" in str(fault)


def test_step_partial_pulse_at_the_falling_edge(tmp_path):
    # a stopped cycle may not leave a partial pulse at spike
    cycles = SPANS + [40.0075e-6]
    fault = step_fault(step_dir(tmp_path, cycles, spikes=step_spikes(cycles, {40.0075e-6: (50e-9, 0.5)})))
    assert fault.figures["pulse_errors"] == 1
    assert fault.figures["stopped_cycles"] == 0
    assert "cycle 21 at 40.008 us gave a partial pulse" in str(fault)


def test_step_pulse_dropped_at_the_caught_edge(tmp_path):
    # out of the last cycle rose 5 ns before the edge, so the cut-off may not take its pulse
    fault = step_fault(step_dir(tmp_path, SPANS, spikes=step_spikes(SPANS[:-1])))
    assert fault.figures["pulse_errors"] == 1
    assert fault.figures["stopped_cycles"] == 0
    assert fault.figures["caught_edges"] == 1
    assert fault.figures["edge_after_out_ns"] == pytest.approx(5.0, rel=1e-6)
    assert "spike_after_edge_ns" not in fault.figures
    assert "1 fault over 6 code edges and 44 membrane cycles: cycle 44 at 107.5 us gave no pulse" in str(fault)


def test_step_partial_pulse_at_the_caught_edge(tmp_path):
    spikes = step_spikes(SPANS, {THIRD_SPAN[-1]: (50e-9, 0.6)})
    fault = step_fault(step_dir(tmp_path, SPANS, spikes=spikes))
    assert fault.figures["pulse_errors"] == 1
    assert fault.figures["spike_after_edge_ns"] == pytest.approx(20 + 2 * 0.5 / 0.6 - 5.5, rel=1e-6)
    assert "cycle 44 at 107.5 us gave a partial pulse" in str(fault)


@pytest.mark.parametrize("mem, clean", [(0.17, True), (0.18, False)])
def test_step_mem_left_high_after_the_caught_edge(tmp_path, mem, clean):
    # half of vddn is 175 mV; mem stays at its level from the last sample of the cycle at 107.5 us on
    directory = replace_column(step_dir(tmp_path, SPANS), "mem",
                               lambda time, values: np.where(time > 107.6e-6, mem, values))
    if clean:
        assert run("step", directory)["code0_mem_mv"] == pytest.approx(170, rel=1e-9)
        return
    fault = step_fault(directory)
    assert fault.figures["code0_mem_mv"] == pytest.approx(180, rel=1e-9)
    assert fault.figures["pulse_errors"] == 0
    assert ("1 fault over 6 code edges and 44 membrane cycles: mem at 180 mV at 109.505 us, the end of the "
            "allowance in the code 0 span from 107.505 us, not below half of vddn (175 mV)") in str(fault)


def test_step_needs_a_caught_edge(tmp_path):
    # with the last falling edge 500 ns after the cycle, out is down again and the spike has risen
    edges = CODE_EDGES[:-1] + (THIRD_SPAN[-1] + 500e-9,)
    fault = step_fault(step_dir(tmp_path, SPANS, edges=edges))
    assert fault.figures["caught_edges"] == 0
    assert "edge_after_out_ns" not in fault.figures
    assert "1 fault over 6 code edges and 44 membrane cycles: no falling edge lands between the rise of out " \
           "and the rise of spike of a cycle" in str(fault)


def test_step_edge_after_the_spike_is_not_caught(tmp_path):
    # 25 ns after out the spike of the cycle has already risen at 21 ns
    edges = CODE_EDGES[:-1] + (THIRD_SPAN[-1] + 25e-9,)
    fault = step_fault(step_dir(tmp_path, SPANS, edges=edges))
    assert fault.figures["caught_edges"] == 0


@pytest.mark.parametrize("second, third, after_out, after_edge", [
    (12e-9, 5e-9, 5.0, 8.5),
    (5e-9, 12e-9, 5.0, 8.5),
    (3e-9, 15e-9, 3.0, 5.5),
])
def test_step_closest_caught_edges(tmp_path, second, third, after_out, after_edge):
    # two caught edges; each figure is the smaller of the two
    edges = (20e-6, 40e-6, 60e-6, SECOND_SPAN[-1] + second, 100e-6, THIRD_SPAN[-1] + third)
    figures = run("step", step_dir(tmp_path, SPANS, edges=edges))
    assert figures["caught_edges"] == 2
    assert figures["edge_after_out_ns"] == pytest.approx(after_out, rel=1e-6)
    assert figures["spike_after_edge_ns"] == pytest.approx(after_edge, rel=1e-6)


@pytest.mark.parametrize("top, clean", [(0.08, True), (0.12, False)])
def test_step_spike_level_in_code_0(tmp_path, top, clean):
    spikes = sorted(step_spikes(SPANS) + [(50e-6, 100e-9, top)])
    directory = step_dir(tmp_path, SPANS, spikes=spikes)
    if clean:
        assert run("step", directory)["code0_spike_pct"] == pytest.approx(8, rel=1e-9)
        return
    fault = step_fault(directory)
    assert fault.figures["code0_spike_pct"] == pytest.approx(12, rel=1e-9)
    assert fault.figures["code0_cycles"] == 0
    assert "reaches 12 % of vddl in the code 0 span from 40.0005 us" in str(fault)


@pytest.mark.parametrize("count, clean", [(4, False), (5, True)])
def test_step_needs_five_cycles_at_code_15(tmp_path, count, clean):
    directory = step_dir(tmp_path, FIRST_SPAN + SECOND_SPAN[:count] + THIRD_SPAN)
    if clean:
        assert run("step", directory)["code15_cycles_min"] == 5
        return
    fault = step_fault(directory)
    assert fault.figures["code15_cycles_min"] == 4
    assert "code 15 span from 60.0005 us to 80.0005 us gave 4 membrane cycles, at least 5 needed" in str(fault)


def test_step_code_15_span_without_pulse(tmp_path):
    fault = step_fault(step_dir(tmp_path, SPANS, spikes=step_spikes(FIRST_SPAN + THIRD_SPAN)))
    assert "first_cycle_us" not in fault.figures
    assert "code 15 span from 60.0005 us gave no full-swing pulse" in str(fault)


EDGES_TEXT = "up1 = 2e-05\ndown1 = 4e-05\nup2 = 6e-05\ndown2 = 8e-05\nup3 = 0.0001\n"


@pytest.mark.parametrize("window, message", [
    (EDGES_TEXT.replace("up1 = 2e-05", "up1 = 2.1e-05") + f"down3 = {CODE_EDGES[-1]!r}\n",
     r"w0 switches at 20\.0005 us, 999\.5 ns from the code edge at 21 us"),
    (EDGES_TEXT.replace("up1 = 2e-05", "up1 = 4e-05").replace("down1 = 4e-05", "down1 = 2e-05")
     + f"down3 = {CODE_EDGES[-1]!r}\n", "code edges out of order, down1 at 20 us is not after up1 at 40 us"),
    (EDGES_TEXT.replace("up1 = 2e-05\n", "") + f"down3 = {CODE_EDGES[-1]!r}\n", "no line 'up1 = seconds'"),
    (EDGES_TEXT.replace("down1 = 4e-05\n", "") + f"down3 = {CODE_EDGES[-1]!r}\n", "no line 'down1 = seconds'"),
    ("up1 = 2e-05\ndown1 = 4e-05\n", "w0 switches 6 times, but the window gives 2 code edges"),
    (EDGES_TEXT + f"down3 = {CODE_EDGES[-1]!r}\ndown3 = 1.2e-4\n", "'down3' appears twice"),
    ("t0 = 2e-05\n", "line 't0' is not a code edge"),
    ("", "empty file"),
    ("up1 = 20 us\n", "garbled line 'up1 = 20 us'"),
])
def test_step_broken_window(tmp_path, window, message):
    with pytest.raises(MeasureError, match=message):
        run("step", step_dir(tmp_path, SPANS, window=window))


def test_step_bits_that_never_switch(tmp_path):
    with pytest.raises(MeasureError, match="w0 switches 0 times, but the window gives 6 code edges"):
        run("step", step_dir(tmp_path, SPANS, edges=(), window=step_window(CODE_EDGES)))


def test_step_missing_wave(tmp_path):
    step_dir(tmp_path, SPANS)
    (tmp_path / "wave.txt").unlink()
    with pytest.raises(MeasureError, match=r"wave\.txt: missing file"):
        run("step", tmp_path)


def test_step_garbled_wave(tmp_path):
    step_dir(tmp_path, SPANS)
    shutil.copy(CASES / "garbled_wave.txt", tmp_path / "wave.txt")
    with pytest.raises(MeasureError, match=r":3: garbled line .* not a number"):
        run("step", tmp_path)


def test_step_needs_the_bit_columns(tmp_path):
    step_dir(tmp_path, SPANS)
    shutil.copy(CASES / "ngspice_wave.txt", tmp_path / "wave.txt")
    with pytest.raises(MeasureError, match="no column 'w0'"):
        run("step", tmp_path)


def test_step_needs_the_mem_column(tmp_path):
    directory = step_dir(tmp_path, SPANS)
    wave = measure.read_wave(directory / "wave.txt")
    write_wave(directory / "wave.txt", {name: values for name, values in wave.columns.items() if name != "mem"})
    with pytest.raises(MeasureError, match="no column 'mem'"):
        run("step", directory)


def test_main_prints_step_figures_before_a_fault(tmp_path, capsys):
    directory = step_dir(tmp_path, SPANS + [43e-6])
    assert measure.main(["step", str(directory)]) == 1
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert list(printed) == ["pulse_errors", "stopped_cycles", "code0_cycles", "code15_cycles_min", "first_cycle_us",
                             "code0_spike_pct", "code0_mem_mv", "caught_edges", "edge_after_out_ns",
                             "spike_after_edge_ns"]
    assert printed["code0_cycles"] == "1"
    assert "capspyk.measure step: error:" in captured.err and "cycle 21 at 43.0005 us" in captured.err


# supply order bench

ORDER_STARTS = {"vddn_absent": {"vddl": 1e-6}, "vddl_first": {"vddl": 1e-6, "vddn": 31e-6},
                "vddn_first": {"vddn": 1e-6, "vddl": 31e-6}}
ORDER_CYCLES = spaced(33e-6, 5e-6, 12)


def order_wave(path, starts, end, cycles=(), spikes=None, level=None, ivddl=None, ramp=1e-6):
    """Supplies ramp from 0 over ramp from their starts, and a supply without a start stays at 0.
    Spikes are (start, top) with top a share of the final vddl; level and ivddl are (time, value) points."""
    spikes = [(start + 20e-9, 1.0) for start in cycles] if spikes is None else spikes
    columns = train(list(cycles), end, spikes=sorted(spikes))
    level = level or [(0.0, 0.0)]
    ivddl = ivddl or [(0.0, 3e-9)]
    supplies = {name: [(0.0, 0.0), (starts[name], 0.0), (starts[name] + ramp, top)] if name in starts
                else [(0.0, 0.0)] for name, top in (("vddn", 0.35), ("vddl", 1.2))}

    corners = [t for points in (level, ivddl, *supplies.values()) for t, _ in points]
    time = np.unique(np.concatenate((columns["time"], corners, [end])))
    time = time[time <= end]
    columns = {name: np.interp(time, columns["time"], values) for name, values in columns.items()}
    for name, points in (("level", level), ("ivddl", ivddl), *supplies.items()):
        columns[name] = np.interp(time, *zip(*points))
    write_wave(path, columns)


def order_window(starts=ORDER_STARTS, ramp=1e-6):
    lines = [f"ramp = {ramp!r}"] + [f"{run}.{supply} = {start!r}" for run, entries in starts.items()
                                    for supply, start in entries.items()]
    return "\n".join(lines) + "\n"


def order_dir(directory, absent_spike=0.05, early=None, cycles=None, spikes=None):
    """The spike of the vddn_absent run peaks at absent_spike of vddl at 300 us; early maps a run to
    the top of a spike at 10 us, before both supplies are up."""
    early = early or {}
    cycles = cycles or {}
    spikes = spikes or {}

    # the tail holds a 2 nA triangle over 10 us on 3 nA, and the larger peak at 200 us lies before it
    ivddl = [(0.0, 3e-9), (200e-6, 3e-9), (200.5e-6, 50e-9), (201e-6, 3e-9), (440e-6, 3e-9), (445e-6, 5e-9),
             (450e-6, 3e-9), (500e-6, 3e-9)]
    order_wave(directory / "wave_vddn_absent.txt", ORDER_STARTS["vddn_absent"], 500e-6,
               spikes=[(300e-6, absent_spike)], level=[(0.0, 0.0), (2e-6, 0.3), (500e-6, 0.2)], ivddl=ivddl)
    for run in ("vddl_first", "vddn_first"):
        run_cycles = cycles.get(run, ORDER_CYCLES)
        run_spikes = spikes.get(run, [(start + 20e-9, 1.0) for start in run_cycles])
        if run in early:
            run_spikes = [(10e-6, early[run])] + run_spikes
        order_wave(directory / f"wave_{run}.txt", ORDER_STARTS[run], 92e-6, run_cycles, run_spikes)
    (directory / "window.txt").write_text(order_window())
    return directory


def test_order_clean(tmp_path):
    figures = run("order", order_dir(tmp_path, early={"vddl_first": 0.08}))
    assert figures["absent_spike_pct"] == pytest.approx(8, rel=1e-9)
    assert figures["pulse_errors"] == 0
    assert figures["vddn_absent_spike_pct"] == pytest.approx(5, rel=1e-9)
    assert figures["vddn_absent_spike_after_ramp_pct"] == pytest.approx(5, rel=1e-9)
    assert figures["vddn_absent_level_pct"] == pytest.approx(25, rel=1e-9)
    assert figures["vddn_absent_ivddl_mean_na"] == pytest.approx(3.1, rel=1e-9)
    assert figures["vddn_absent_ivddl_peak_na"] == pytest.approx(5, rel=1e-9)
    assert figures["vddl_first_early_spike_pct"] == pytest.approx(8, rel=1e-9)
    assert figures["vddn_first_early_spike_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["vddl_first_cycles"] == 12
    assert figures["vddn_first_cycles"] == 12


@pytest.mark.parametrize("absent, vddl_first, vddn_first, worst", [
    (0.05, 0.08, 0.02, 8), (0.08, 0.05, 0.02, 8), (0.02, 0.05, 0.09, 9), (0.12, 0.0, 0.0, 12),
])
def test_order_highest_spike_before_both_are_up(tmp_path, absent, vddl_first, vddn_first, worst):
    early = {"vddl_first": vddl_first, "vddn_first": vddn_first}
    figures = run("order", order_dir(tmp_path, absent_spike=absent, early=early))
    assert figures["absent_spike_pct"] == pytest.approx(worst, rel=1e-9)


def test_order_glitch_in_the_vddl_ramp(tmp_path):
    # a 30 % spike at 1.5 us, inside the vddl ramp, is printed apart; the row takes the 4 % after it
    directory = order_dir(tmp_path)
    order_wave(tmp_path / "wave_vddn_absent.txt", ORDER_STARTS["vddn_absent"], 500e-6,
               spikes=[(1.5e-6, 0.3), (300e-6, 0.04)], level=[(0.0, 0.0), (500e-6, 0.3)])
    figures = run("order", directory)
    assert figures["absent_spike_pct"] == pytest.approx(4, rel=1e-9)
    assert figures["vddn_absent_spike_pct"] == pytest.approx(30, rel=1e-9)
    assert figures["vddn_absent_spike_after_ramp_pct"] == pytest.approx(4, rel=1e-9)


def test_order_pulse_in_the_later_ramp_is_not_early(tmp_path):
    # a pulse at 31.5 us lies inside the vddl ramp of the vddn_first run, once vddl is no longer absent,
    # and one at 20 us, with vddl absent, is early
    directory = order_dir(tmp_path)
    spikes = [(31.5e-6, 1.0)] + [(start + 20e-9, 1.0) for start in ORDER_CYCLES]
    order_wave(tmp_path / "wave_vddn_first.txt", ORDER_STARTS["vddn_first"], 92e-6, ORDER_CYCLES, spikes)
    figures = run("order", directory)
    assert figures["vddn_first_early_spike_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["pulse_errors"] == 0
    order_wave(tmp_path / "wave_vddn_first.txt", ORDER_STARTS["vddn_first"], 92e-6, ORDER_CYCLES, [(20e-6, 1.0)] + spikes)
    assert run("order", directory)["vddn_first_early_spike_pct"] == pytest.approx(100, rel=1e-9)


@pytest.mark.parametrize("run_name", ["vddl_first", "vddn_first"])
def test_order_missing_pulse_counts(tmp_path, run_name):
    spikes = {run_name: [(start + 20e-9, 1.0) for start in ORDER_CYCLES if start != ORDER_CYCLES[4]]}
    figures = run("order", order_dir(tmp_path, spikes=spikes))
    assert figures["pulse_errors"] == 1
    assert figures[f"{run_name}_pulse_errors"] == 1


def test_order_partial_and_extra_pulses_count(tmp_path):
    spikes = [(start + 20e-9, 0.6 if start == ORDER_CYCLES[2] else 1.0) for start in ORDER_CYCLES]
    spikes += [(ORDER_CYCLES[7] + 1e-6, 1.0)]
    figures = run("order", order_dir(tmp_path, spikes={"vddn_first": spikes}))
    assert figures["vddn_first_pulse_errors"] == 2
    assert figures["pulse_errors"] == 2


def test_order_pulse_before_the_first_cycle_counts(tmp_path):
    spikes = [(32.5e-6, 1.0)] + [(start + 20e-9, 1.0) for start in ORDER_CYCLES]
    figures = run("order", order_dir(tmp_path, spikes={"vddl_first": spikes}))
    assert figures["vddl_first_pulse_errors"] == 1


@pytest.mark.parametrize("count, clean", [(4, False), (5, True)])
def test_order_needs_five_cycles_once_both_are_up(tmp_path, count, clean):
    directory = order_dir(tmp_path, cycles={"vddl_first": ORDER_CYCLES[:count]})
    if clean:
        assert run("order", directory)["vddl_first_cycles"] == 5
        return
    with pytest.raises(measure.MeasureFault, match="vddl_first: 4 membrane cycles after both supplies are up "
                                                   "at 32 us, at least 5 needed") as fault:
        run("order", directory)
    assert fault.value.figures["vddl_first_cycles"] == 4


@pytest.mark.parametrize("name", ["wave_vddn_absent.txt", "wave_vddl_first.txt", "wave_vddn_first.txt", "window.txt"])
def test_order_missing_file(tmp_path, name):
    (order_dir(tmp_path) / name).unlink()
    with pytest.raises(MeasureError, match=f"{name}: missing file"):
        run("order", tmp_path)


@pytest.mark.parametrize("window, message", [
    (order_window().replace("vddn_first.vddl = 3.1e-05\n", ""), "no line 'vddn_first.vddl = seconds'"),
    (order_window().replace("ramp = 1e-06\n", ""), "no line 'ramp = seconds'"),
    (order_window() + "vddl_first.vddn = 3.1e-05\n", "'vddl_first.vddn' appears twice"),
    (order_window() + "vddn_absent.vddn = 0.0005\n", "line 'vddn_absent.vddn' is not a supply start"),
    (order_window().replace("ramp = 1e-06", "ramp = 0"), "ramp of 0 s"),
    (order_window().replace("vddl_first.vddl = 1e-06", "vddl_first.vddl = 3.1e-05")
     .replace("vddl_first.vddn = 3.1e-05", "vddl_first.vddn = 1e-06"), r"vddl reaches 1\.2 V before its ramp at 31 us"),
    (order_window().replace("vddn_first.vddl = 3.1e-05", "vddn_first.vddl = 2e-05"), "vddl is .* off its final"),
    (order_window().replace("vddn_absent.vddl = 1e-06", "vddn_absent.vddl = 1 us"), "garbled line"),
])
def test_order_broken_window(tmp_path, window, message):
    order_dir(tmp_path)
    (tmp_path / "window.txt").write_text(window)
    with pytest.raises(MeasureError, match=message):
        run("order", tmp_path)


def test_order_vddn_must_stay_absent(tmp_path):
    directory = order_dir(tmp_path)
    order_wave(tmp_path / "wave_vddn_absent.txt", {"vddl": 1e-6, "vddn": 400e-6}, 500e-6)
    with pytest.raises(MeasureError, match="vddn reaches 350 mV, but it is held at 0"):
        run("order", directory)


def test_order_absent_run_needs_its_tail(tmp_path):
    directory = order_dir(tmp_path)
    order_wave(tmp_path / "wave_vddn_absent.txt", {"vddl": 1e-6}, 80e-6)
    with pytest.raises(MeasureError, match="too short for 100 us of current after vddl is up"):
        run("order", directory)


def test_order_garbled_wave(tmp_path):
    shutil.copy(CASES / "garbled_wave.txt", order_dir(tmp_path) / "wave_vddl_first.txt")
    with pytest.raises(MeasureError, match=r"wave_vddl_first\.txt:3: garbled line"):
        run("order", tmp_path)


def test_order_needs_the_level_column(tmp_path):
    path = order_dir(tmp_path) / "wave_vddn_absent.txt"
    wave = measure.read_wave(path)
    write_wave(path, {name: values for name, values in wave.columns.items() if name != "level"})
    with pytest.raises(MeasureError, match="wave_vddn_absent.txt: no column 'level'"):
        run("order", tmp_path)


def test_main_prints_order_figures(tmp_path, capsys):
    assert measure.main(["order", str(order_dir(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed)[:2] == ["absent_spike_pct", "pulse_errors"]
    assert printed["pulse_errors"] == "0"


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
        run("idle", bench_dir(tmp_path, regular(1e-6, 3, end=1.5e-3, ivddl=-1e-9)))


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
