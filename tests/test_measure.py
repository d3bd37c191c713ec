# Bench measurement tests

import cmath
import math
import pathlib
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def two_pole(frequency, gain=1000.0, first=1e3, second=1e6):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def sweep(low=1.0, high=1e8, points=801):
    return [low * (high / low) ** (k / (points - 1)) for k in range(points)]


# box method

def test_tempco_of_a_known_slope():
    temperatures = [-40 + 5 * k for k in range(26)]
    values = [0.5 * (1 + 50e-6 * (t - 27)) for t in temperatures]
    assert measure.box_tempco_ppm(temperatures, values) == pytest.approx(50, rel=1e-3)


def test_tempco_of_a_bow_in_both_orders():
    temperatures = [-40 + 5 * k for k in range(26)]
    values = [0.5 - 1e-7 * (t - 20) ** 2 for t in temperatures]
    spread = max(values) - min(values)
    nominal = 0.5 - 1e-7 * 25  # the point nearest 27 C lies at 25 C
    forward = measure.box_tempco_ppm(temperatures, values)
    backward = measure.box_tempco_ppm(temperatures[::-1], values[::-1])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(spread / (nominal * 125) * 1e6, rel=1e-9)
    assert forward == pytest.approx(6.76, abs=0.01)


def test_tempco_rejects_short_or_flat_data():
    with pytest.raises(measure.MeasureError):
        measure.box_tempco_ppm([27, 28], [0.5, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.box_tempco_ppm([27, 27, 27], [0.5, 0.5, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.box_tempco_ppm([-40, 27, 85], [0.5, 0.5])


# phase margin

def test_phase_margin_of_a_two_pole_loop():
    frequencies = sweep()
    margin, crossover = measure.phase_margin(frequencies, [two_pole(f) for f in frequencies])
    assert margin == pytest.approx(51.9, abs=0.2)
    assert crossover == pytest.approx(786e3, rel=0.01)


def test_phase_margin_falls_with_a_lower_second_pole():
    frequencies = sweep()
    high, _ = measure.phase_margin(frequencies, [two_pole(f, second=4e6) for f in frequencies])
    low, _ = measure.phase_margin(frequencies, [two_pole(f, second=0.5e6) for f in frequencies])
    assert high > 70 > 51.9 > 40 > low


def test_phase_margin_with_the_dominant_pole_below_the_sweep():
    frequencies = sweep()
    gains = [two_pole(f, gain=1e5, first=0.5, second=1e6) for f in frequencies]
    assert math.degrees(cmath.phase(gains[0])) == pytest.approx(-63.4, abs=0.1)
    margin, crossover = measure.phase_margin(frequencies, gains)
    assert crossover == pytest.approx(49.9e3, rel=0.01)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(crossover / 1e6)), abs=0.1)


def test_phase_margin_refuses_a_positive_loop():
    frequencies = sweep()
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, [-two_pole(f) for f in frequencies])


def test_phase_margin_refuses_falling_frequencies_and_no_crossing():
    frequencies = sweep()
    gains = [two_pole(f) for f in frequencies]
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies[::-1], gains[::-1])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies[:100], gains[:100])


def test_tian_formula_on_ngspice_two_pole_loop(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    shutil.copy(CASES / "tian_two_pole_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_two_pole_loop.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    frequencies, gains = measure.tian_from_files(tmp_path / "volt.txt", tmp_path / "curr.txt")
    assert abs(gains[0]) == pytest.approx(1000, rel=0.01)
    margin, crossover = measure.phase_margin(frequencies, gains)
    assert margin == pytest.approx(51.9, abs=0.3)
    assert crossover == pytest.approx(786e3, rel=0.02)


def test_tian_files_swapped_give_no_margin(tmp_path):
    shutil.copy(CASES / "tian_two_pole_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_two_pole_loop.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(*measure.tian_from_files(tmp_path / "curr.txt", tmp_path / "volt.txt"))


# supply rejection

def test_rejection_of_a_known_ratio():
    frequencies = [1, 10, 100, 1e3, 1e4, 1e5, 1e6, 1e7]
    outputs = [0.001 * (1 + f / 1e4) for f in frequencies]
    supply = [1.0] * len(frequencies)
    assert measure.rejection_db(frequencies, outputs, supply, at=1) == pytest.approx(60, abs=0.01)
    assert measure.rejection_db(frequencies, outputs, supply, at=1e6) == pytest.approx(-20 * math.log10(0.101), abs=0.01)
    assert measure.rejection_db(frequencies[::-1], outputs[::-1], supply, at=1e6) == pytest.approx(19.9, abs=0.1)


def test_rejection_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.rejection_db([1, 10], [0.1, 0.1], [1, 1], at=1e6)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db([1, 10], [0.1, 0.1], [0, 1], at=5)


# settling

def test_settling_error_takes_the_larger_distance_in_both_orders():
    assert measure.settling_error_pct(0.5, [0.499, 0.503]) == pytest.approx(0.6)
    assert measure.settling_error_pct(0.5, [0.503, 0.499]) == pytest.approx(0.6)
    assert measure.settling_error_pct(0.5, [0.004, 0.004]) == pytest.approx(99.2)


def test_settling_error_refuses_empty_or_zero_reference():
    with pytest.raises(measure.MeasureError):
        measure.settling_error_pct(0.5, [])
    with pytest.raises(measure.MeasureError):
        measure.settling_error_pct(0.0, [0.5])


# files

def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text(" temp v(vi)\n -40 0.5\n 27\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "short.txt")
    (tmp_path / "word.txt").write_text(" temp v(vi)\n -40 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "word.txt")
    (tmp_path / "empty.txt").write_text(" temp v(vi)\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "empty.txt")


def test_command_line_tempco(tmp_path):
    lines = [" temp-sweep v(vi)"] + [f" {t} {0.5 * (1 + 20e-6 * (t - 27)):.9f}" for t in range(-40, 90, 5)]
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, str(CASES.parents[1] / "tools" / "measure.py"), "tempco", "sweep.txt", "vi_ppm_per_c"],
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0
    name, value = done.stdout.split("=")
    assert name.strip() == "vi_ppm_per_c"
    assert float(value) == pytest.approx(20, rel=0.01)


def test_command_line_refuses_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(CASES.parents[1] / "tools" / "measure.py"), "tempco", "absent.txt", "x"],
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "Error" in done.stderr


# start-up

def test_startup_errors_per_ramp_in_both_orders(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vi_ref_v = 0.5\nvim_ref_v = 0.5\n"
                   "vi_60_v = 0.497\nvi_300_v = 0.5\nvim_60_v = 0.5\nvim_300_v = 0.5005\n"
                   "vi_ref_v = 0.49\nvim_ref_v = 0.5\n"
                   "vi_60_v = 0.49\nvi_300_v = 0.4802\nvim_60_v = 0.01\nvim_300_v = 0.01\n")
    values = measure.printed_values(log)
    assert measure.startup_errors(values, "vi") == pytest.approx([0.6, 2.0])
    assert measure.startup_errors({name: list(reversed(v)) for name, v in values.items()}, "vi") == pytest.approx([2.0, 0.6])
    assert measure.startup_errors(values, "vim") == pytest.approx([0.1, 98.0])


def test_startup_of_a_dead_core_fails_the_row():
    values = {"vi_ref_v": [0.5], "vi_60_v": [0.003], "vi_300_v": [0.003]}
    assert measure.startup_errors(values, "vi")[0] > 99


def test_startup_needs_its_reference_and_pairs():
    with pytest.raises(measure.MeasureError):
        measure.startup_errors({"vi_60_v": [0.5], "vi_300_v": [0.5]}, "vi")
    with pytest.raises(measure.MeasureError):
        measure.startup_errors({"vi_ref_v": [0.5], "vi_60_v": [0.5, 0.5], "vi_300_v": [0.5, 0.5]}, "vi")
    with pytest.raises(measure.MeasureError):
        measure.printed_values("/nonexistent/run.log")


# restart

def test_restart_error_takes_the_larger_distance_in_both_orders():
    values = {"vi_restart_ref_v": [0.5], "vi_restart_early_v": [0.497], "vi_restart_late_v": [0.5005]}
    assert measure.restart_error_pct(values) == pytest.approx(0.6)
    swapped = {"vi_restart_ref_v": [0.5], "vi_restart_early_v": [0.5005], "vi_restart_late_v": [0.497]}
    assert measure.restart_error_pct(swapped) == pytest.approx(0.6)
    above = {"vi_restart_ref_v": [0.5], "vi_restart_early_v": [0.503], "vi_restart_late_v": [0.5]}
    assert measure.restart_error_pct(above) == pytest.approx(0.6)


def test_restart_of_a_core_that_stays_dead_fails_the_row():
    values = {"vi_restart_ref_v": [0.5], "vi_restart_early_v": [0.003], "vi_restart_late_v": [0.003]}
    assert measure.restart_error_pct(values) == pytest.approx(99.4)


def test_restart_needs_exactly_one_reference_and_pair(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.restart_error_pct({"vi_restart_early_v": [0.5], "vi_restart_late_v": [0.5]})
    with pytest.raises(measure.MeasureError):
        measure.restart_error_pct({"vi_restart_ref_v": [0.5], "vi_restart_early_v": [0.5, 0.5], "vi_restart_late_v": [0.5, 0.5]})
    log = tmp_path / "run.log"
    log.write_text("vi_restart_ref_v = 0.5\nvi_restart_early_v = failed\nvi_restart_late_v = 0.5\n")
    with pytest.raises(measure.MeasureError):
        measure.restart_error_pct(measure.printed_values(log))


def test_startup_without_a_working_point_counts_as_a_full_miss(tmp_path):
    values = {"vi_ref_v": [0.5, 0.0], "vi_60_v": [0.499, 0.5], "vi_300_v": [0.5, 0.5]}
    assert measure.startup_errors(values, "vi") == pytest.approx([0.2, 100.0])
    values = {"vi_ref_v": [0.0, 0.5], "vi_60_v": [0.5, 0.499], "vi_300_v": [0.5, 0.5]}
    assert measure.startup_errors(values, "vi") == pytest.approx([100.0, 0.2])
    assert measure.restart_error_pct({"vi_restart_ref_v": [0.0], "vi_restart_early_v": [0.5],
                                      "vi_restart_late_v": [0.5]}) == 100.0
    shutil.copy(CASES / "startup_ready.txt", tmp_path / "startup.txt")
    (tmp_path / "run.log").write_text(startup_log().replace("vi_ref_v = 0.5", "vi_ref_v = 0", 1))
    done = run_startup(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "vi_error_pct = 100\n" in done.stdout
    assert "turn_on_settled = 0\n" in done.stdout


def startup_log(output=0.5, restart=(0.49, 0.5), restart_start=True):
    """A startup bench log with every output at the given value, and the restart's two samples."""
    text = ("vi_ref_v = 0.5\nvim_ref_v = 0.5\n"
            f"vi_60_v = {output}\nvi_300_v = {output}\nvim_60_v = {output}\nvim_300_v = {output}\n")
    if restart:
        text += f"vi_restart_ref_v = 0.5\nvi_restart_early_v = {restart[0]}\nvi_restart_late_v = {restart[1]}\n"
    if restart_start:
        text += "restart_start_us = 305\n"
    return text


def run_startup(folder):
    return subprocess.run([sys.executable, str(CASES.parents[1] / "tools" / "measure.py"), "startup", "run.log"],
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_command_line_startup_prints_the_restart_and_ready(tmp_path):
    shutil.copy(CASES / "startup_ready.txt", tmp_path / "startup.txt")
    (tmp_path / "run.log").write_text(startup_log())
    done = run_startup(tmp_path)
    assert done.returncode == 0
    assert "restart_error_pct = 2" in done.stdout
    assert "ready_rise_us = 30\n" in done.stdout
    assert "ready_edges = 3\n" in done.stdout
    assert "turn_on_settled = 1\n" in done.stdout
    assert "turn_on_us = 0\n" in done.stdout
    (tmp_path / "run.log").write_text(startup_log(restart=None, restart_start=False))
    done = run_startup(tmp_path)
    assert done.returncode != 0
    assert "restart" in done.stderr


def test_command_line_startup_still_prints_the_errors_when_ready_never_rises(tmp_path):
    shutil.copy(CASES / "startup_ready_stuck.txt", tmp_path / "startup.txt")
    (tmp_path / "run.log").write_text(startup_log(0.05, restart=(0.05, 0.05)))
    done = run_startup(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "vi_error_pct = 90\n" in done.stdout
    assert "ready_edges = 0\n" in done.stdout
    assert "ready_rise_us" not in done.stdout


def test_command_line_startup_needs_the_ready_trace(tmp_path):
    (tmp_path / "run.log").write_text(startup_log(restart=(0.5, 0.5), restart_start=False))
    done = run_startup(tmp_path)
    assert done.returncode != 0
    assert "startup.txt" in done.stderr


# ready

def ramp_trace(rises, falls=(), points=101, span=100e-6):
    """Times, a supply that ramps over the first tenth, and ready high between each rise and the next fall."""
    times = [span * k / (points - 1) for k in range(points)]
    supply = [1.8 * min(1.0, 10 * t / span) for t in times]
    ready = []
    for t, level in zip(times, supply):
        up = sum(t >= rise for rise in rises) > sum(t >= fall for fall in falls)
        ready.append(level if up else 0.0)
    return times, supply, ready


def test_ready_that_rises_once():
    edges, first = measure.ready_edges(*ramp_trace([40e-6]))
    assert edges == 1
    assert first == pytest.approx(40e-6)


def test_ready_that_chatters_counts_every_edge():
    edges, first = measure.ready_edges(*ramp_trace([20e-6, 50e-6], falls=[30e-6]))
    assert edges == 3
    assert first == pytest.approx(20e-6)


def test_ready_that_starts_high_counts_as_a_rise():
    times, supply, _ = ramp_trace([])
    edges, first = measure.ready_edges(times, supply, supply)
    assert edges == 1
    assert first == pytest.approx(3e-6)


def test_ready_ignores_a_supply_below_the_floor_and_a_mid_level():
    times, supply, ready = ramp_trace([60e-6])
    ready = [level if t < 2e-6 else value for t, level, value in zip(times, supply, ready)]
    ready = [0.5 * level if 30e-6 <= t < 40e-6 else value for t, level, value in zip(times, supply, ready)]
    assert measure.ready_edges(times, supply, ready) == (1, pytest.approx(60e-6))


def test_ready_needs_matching_data_and_a_supply():
    times, supply, ready = ramp_trace([40e-6])
    with pytest.raises(measure.MeasureError):
        measure.ready_edges(times, supply, ready[:-1])
    with pytest.raises(measure.MeasureError):
        measure.ready_edges(times, [0.3] * len(times), ready)


# slow ramps

def test_ramp_errors_of_each_case():
    values = measure.printed_values(CASES / "startup_ramp" / "run.log")
    cases = measure.ramp_errors(values)
    assert [(ms, skew) for ms, skew, _ in cases] == [(1, -4), (1, 0), (1, 4), (10, -4), (10, 0), (10, 4)]
    assert [error for _, _, error in cases] == pytest.approx([1.0, 0.2, 1.0, 0.0, 0.4, 90.0])


def test_ramp_errors_need_four_equal_columns():
    values = measure.printed_values(CASES / "startup_ramp" / "run.log")
    with pytest.raises(measure.MeasureError):
        measure.ramp_errors({name: column for name, column in values.items() if name != "ramp_end_v"})
    values["ramp_ref_v"] = values["ramp_ref_v"][:-1]
    with pytest.raises(measure.MeasureError):
        measure.ramp_errors(values)
    with pytest.raises(measure.MeasureError):
        measure.ramp_errors({})


def run_ramp(folder):
    return subprocess.run([sys.executable, str(CASES.parents[1] / "tools" / "measure.py"), "ramp", "run.log"],
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_command_line_ramp_prints_the_worst_the_nominal_dies_and_the_edges(tmp_path):
    shutil.copytree(CASES / "startup_ramp", tmp_path, dirs_exist_ok=True)
    done = run_ramp(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "ramp_error_pct = 90" in lines
    assert "nominal_1ms_error_pct = 0.2" in lines
    assert "nominal_10ms_error_pct = 0.4" in lines
    assert [line for line in lines if line.startswith("ready_edges")] == ["ready_edges = 1"] * 5 + ["ready_edges = 3"]


def test_ramp_without_a_working_point_counts_as_a_full_miss():
    values = {"ramp_ms": [1, 1], "skew_sigma": [0, 4], "ramp_ref_v": [0.5, 0.0], "ramp_end_v": [0.499, 0.488]}
    cases = measure.ramp_errors(values)
    assert cases[0][2] == pytest.approx(0.2)
    assert cases[1][2] == 100.0
    values["ramp_ref_v"] = [0.0, 0.5]
    assert [error for _, _, error in measure.ramp_errors(values)] == pytest.approx([100.0, 2.4])


def test_ramp_labels_name_short_ramps_in_microseconds():
    assert measure.ramp_label(10) == "10ms"
    assert measure.ramp_label(1) == "1ms"
    assert measure.ramp_label(0.01) == "10us"
    assert measure.ramp_label(0.5) == "500us"
    with pytest.raises(measure.MeasureError):
        measure.ramp_label(0)


def test_command_line_ramp_names_a_10us_ramp(tmp_path):
    shutil.copytree(CASES / "startup_ramp", tmp_path, dirs_exist_ok=True)
    log = (tmp_path / "run.log").read_text().replace("ramp_ms = 1\n", "ramp_ms = 0.01\n")
    (tmp_path / "run.log").write_text(log)
    for skew in (-4, 0, 4):
        (tmp_path / f"ramp_1ms_skew_{skew}.txt").rename(tmp_path / f"ramp_0.01ms_skew_{skew}.txt")
    done = run_ramp(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "nominal_10us_error_pct = 0.2" in lines
    assert "nominal_10ms_error_pct = 0.4" in lines


def test_command_line_ramp_takes_the_worst_in_either_order(tmp_path):
    shutil.copytree(CASES / "startup_ramp", tmp_path, dirs_exist_ok=True)
    blocks = (tmp_path / "run.log").read_text().strip().split("\n")
    cases = ["\n".join(blocks[k:k + 4]) for k in range(0, len(blocks), 4)]
    (tmp_path / "run.log").write_text("\n".join(reversed(cases)) + "\n")
    done = run_ramp(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "ramp_error_pct = 90" in done.stdout.splitlines()


def test_command_line_ramp_fails_without_a_trace_or_a_nominal_die(tmp_path):
    shutil.copytree(CASES / "startup_ramp", tmp_path, dirs_exist_ok=True)
    (tmp_path / "ramp_10ms_skew_4.txt").unlink()
    done = run_ramp(tmp_path)
    assert done.returncode != 0
    assert "ramp_10ms_skew_4.txt" in done.stderr
    shutil.copytree(CASES / "startup_ramp", tmp_path, dirs_exist_ok=True)
    log = (tmp_path / "run.log").read_text().replace("skew_sigma = 0\n", "skew_sigma = 2\n", 1)
    (tmp_path / "run.log").write_text(log)
    done = run_ramp(tmp_path)
    assert done.returncode != 0
    assert "unskewed" in done.stderr


def test_columns_come_in_the_order_asked(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(" frequency mag(v(vi)) mag(v(vdd))\n 1 0.001 1\n 10 0.002 1\n")
    assert measure.read_columns(table, ["mag(v(vdd))", "frequency"]) == [[1.0, 1.0], [1.0, 10.0]]
    with pytest.raises(measure.MeasureError):
        measure.read_columns(table, ["frequency", "mag(v(vim))"])


# comparator clock pulses

def clock_wave(pulses, runt_at=None, runt_level=0.3, supply=1.8, period=1.0, steps=20):
    """A gated clock with whole pulses in the given periods and a runt after one of them."""
    times, values = [], []
    for k in range(max(pulses + [runt_at or 0]) + 2):
        for n in range(steps):
            times.append(k * period + n * period / steps)
            high = k in pulses and 2 <= n < steps // 2
            runt = k == runt_at and 3 * steps // 4 <= n < 3 * steps // 4 + 2
            values.append(supply if high else runt_level * supply if runt else 0.0)
    return times, values, [supply] * len(times)


def test_clock_pulses_counts_whole_pulses():
    count, smallest = measure.clock_pulses(*clock_wave([3, 4, 5, 6, 30, 31, 32, 33]))
    assert count == 8
    assert smallest == pytest.approx(1.0)


def test_clock_pulses_counts_a_runt_first_or_last():
    late = measure.clock_pulses(*clock_wave([3, 4, 5, 6], runt_at=6))
    early = measure.clock_pulses(*clock_wave([3, 4, 5, 6], runt_at=2))
    assert late == (5, pytest.approx(0.3))
    assert early == (5, pytest.approx(0.3))


def test_clock_pulses_scales_with_the_supply():
    times, values, _ = clock_wave([3, 4])
    count, smallest = measure.clock_pulses(times, values, [3.6] * len(times))
    assert count == 2
    assert smallest == pytest.approx(0.5)


def test_clock_pulses_refuses_bad_data():
    times, values, supplies = clock_wave([3])
    with pytest.raises(measure.MeasureError):
        measure.clock_pulses(times, values[:-1], supplies)
    with pytest.raises(measure.MeasureError):
        measure.clock_pulses(list(reversed(times)), values, supplies)
    with pytest.raises(measure.MeasureError):
        measure.clock_pulses(times, values, [0.0] * len(times))
    with pytest.raises(measure.MeasureError):
        measure.clock_pulses(times[:5], [1.8] * 5, supplies[:5])


def test_command_line_pulses(tmp_path):
    times, values, supplies = clock_wave([3, 4, 5, 6], runt_at=6)
    lines = [" time v(xdut.cmp_clk) v(vdd)"] + [f" {t:.6e} {v:.6e} {s:.6e}" for t, v, s in zip(times, values, supplies)]
    (tmp_path / "clock.txt").write_text("\n".join(lines) + "\n")
    tool = str(CASES.parents[1] / "tools" / "measure.py")
    done = subprocess.run([sys.executable, tool, "pulses", "clock.txt", "v(xdut.cmp_clk)"],
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(printed["clock_pulses"]) == 5
    assert float(printed["clock_pulse_min_peak"]) == pytest.approx(0.3)
    missing = subprocess.run([sys.executable, tool, "pulses", "clock.txt", "v(clk)"],
                             env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert missing.returncode != 0


# settling time

def test_settling_time_of_a_known_exponential():
    tau = 2e-6
    times = [k * 1e-8 for k in range(5001)]
    rising = [0.5 * (1 - math.exp(-t / tau)) for t in times]
    assert measure.settling_time(times, rising, 0.5, 1e-3) == pytest.approx(tau * math.log(1000), rel=1e-3)
    assert measure.settling_time(times, rising, 0.5, 1e-2) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_time_takes_the_last_excursion_in_either_order():
    times = [float(k) for k in range(10)]
    early = [0.6, 0.5, 0.5, 0.5, 0.5, 0.45, 0.5, 0.5, 0.5, 0.5]
    late = [0.45, 0.5, 0.5, 0.5, 0.5, 0.6, 0.5, 0.5, 0.5, 0.5]
    assert measure.settling_time(times, early, 0.5, 0.01) == pytest.approx(5.9)
    assert measure.settling_time(times, late, 0.5, 0.01) == pytest.approx(5.95)


def test_settling_time_refuses_a_signal_that_never_settles():
    times = [float(k) for k in range(5)]
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, [0.0, 0.1, 0.2, 0.3, 0.4], 0.5, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, [0.5] * 4, 0.5, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, [0.5] * 5, 0.0, 1e-3)


# turn-on time

def turn_on_trace(tau=20e-6, ramp=10e-6, step=0.5e-6, span=450e-6, final=0.5):
    times = [step * k for k in range(int(span / step) + 1)]
    supply = [1.8 * min(1.0, t / ramp) for t in times]
    values = [final * (1 - math.exp(-(t - ramp) / tau)) if t > ramp else 0.0 for t in times]
    return times, supply, values


def test_turn_on_time_of_a_known_exponential_counts_from_the_ramp_end():
    times, supply, values = turn_on_trace()
    assert measure.turn_on_time(times, supply, values, 0.5, 305e-6) == pytest.approx(20e-6 * math.log(1000), rel=1e-2)
    slower = turn_on_trace(tau=40e-6)
    assert measure.turn_on_time(slower[0], slower[1], slower[2], 0.5, 305e-6) == pytest.approx(40e-6 * math.log(1000), rel=1e-2)


def test_turn_on_time_takes_an_overshoot_from_either_side():
    times, supply, values = turn_on_trace()
    above = [v + (0.01 if 100e-6 <= t < 150e-6 else 0.0) for t, v in zip(times, values)]
    below = [v - (0.01 if 100e-6 <= t < 150e-6 else 0.0) for t, v in zip(times, values)]
    for bumped in (above, below):
        assert measure.turn_on_time(times, supply, bumped, 0.5, 305e-6) == pytest.approx(140e-6, abs=1e-6)


def test_turn_on_time_ignores_what_follows_the_window():
    times, supply, values = turn_on_trace()
    disturbed = [v - (0.3 if t >= 305e-6 else 0.0) for t, v in zip(times, values)]
    assert measure.turn_on_time(times, supply, disturbed, 0.5, 305e-6) == pytest.approx(20e-6 * math.log(1000), rel=1e-2)


def test_turn_on_time_is_none_for_a_die_still_outside_and_refuses_bad_input():
    times, supply, values = turn_on_trace(tau=200e-6)
    assert measure.turn_on_time(times, supply, values, 0.5, 305e-6) is None
    with pytest.raises(measure.MeasureError):
        measure.turn_on_time(times, supply[:-1], values, 0.5, 305e-6)
    with pytest.raises(measure.MeasureError):
        measure.turn_on_time(times, supply, values, 0.5, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.turn_on_time(times, [0.0] * len(times), values, 0.5, 305e-6)


def test_command_line_startup_needs_the_restart_start(tmp_path):
    shutil.copy(CASES / "startup_ready.txt", tmp_path / "startup.txt")
    (tmp_path / "run.log").write_text(startup_log(restart=(0.5, 0.5), restart_start=False))
    done = run_startup(tmp_path)
    assert done.returncode != 0
    assert "restart_start_us" in done.stderr


# supply rejection across the band

def rejection_sweep(dips, low=1.0, high=1e7, per_decade=20):
    """Frequencies and V_i magnitudes of a 60 dB floor with Gaussian dips (depth dB, centre Hz) on log frequency."""
    decades = math.log10(high / low)
    frequencies = [low * 10 ** (k / per_decade) for k in range(int(round(decades * per_decade)) + 1)]
    outputs = []
    for frequency in frequencies:
        rejection = 60 - sum(depth * math.exp(-((math.log10(frequency / centre)) / 0.3) ** 2) for depth, centre in dips)
        outputs.append(10 ** (-rejection / 20))
    return frequencies, outputs, [1.0] * len(frequencies)


def test_band_minimum_of_a_known_dip():
    frequencies, outputs, supply = rejection_sweep([(28, 10 ** 4.7)])
    worst, where = measure.band_minimum_db(frequencies, outputs, supply)
    assert worst == pytest.approx(32.0, abs=0.01)
    assert where == pytest.approx(50.1e3, rel=0.01)


def test_band_minimum_picks_the_deeper_dip_in_both_orders():
    low, high = 10 ** 3.3, 10 ** 5.3
    frequencies, outputs, supply = rejection_sweep([(25, low), (28, high)])
    assert measure.band_minimum_db(frequencies, outputs, supply) == pytest.approx((32.0, high), rel=1e-3)
    frequencies, outputs, supply = rejection_sweep([(28, low), (25, high)])
    assert measure.band_minimum_db(frequencies, outputs, supply) == pytest.approx((32.0, low), rel=1e-3)


def test_band_minimum_leaves_out_a_dip_above_the_band():
    frequencies, outputs, supply = rejection_sweep([(20, 1e4), (45, 5e6)])
    worst, where = measure.band_minimum_db(frequencies, outputs, supply)
    assert worst == pytest.approx(40.0, abs=0.01)
    assert where == pytest.approx(1e4, rel=1e-3)


def test_band_minimum_scales_with_the_output():
    frequencies, outputs, supply = rejection_sweep([(28, 10 ** 4.7)])
    doubled = [2 * output for output in outputs]
    assert measure.band_minimum_db(frequencies, doubled, supply)[0] == pytest.approx(32.0 - 20 * math.log10(2), abs=0.01)


def test_band_minimum_needs_the_whole_band_and_positive_magnitudes():
    frequencies, outputs, supply = rejection_sweep([(28, 1e4)], low=10)
    with pytest.raises(measure.MeasureError):
        measure.band_minimum_db(frequencies, outputs, supply)
    frequencies, outputs, supply = rejection_sweep([(28, 1e4)], high=1e5)
    with pytest.raises(measure.MeasureError):
        measure.band_minimum_db(frequencies, outputs, supply)
    frequencies, outputs, supply = rejection_sweep([(28, 1e4)])
    outputs[40] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.band_minimum_db(frequencies, outputs, supply)
    with pytest.raises(measure.MeasureError):
        measure.band_minimum_db(frequencies, outputs[:-1], supply)


def test_command_line_psrr_prints_the_band_and_the_tap():
    done = subprocess.run([sys.executable, str(CASES.parents[1] / "tools" / "measure.py"), "psrr", "psrr_band_known.txt"],
                          env={"SIGNOFF_DIR": str(CASES)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.split("\n") if line)}
    # V_i dips to 32 dB at 50.1 kHz, and by 45 dB more at 5 MHz, outside the band; the tap dips to 35 dB at 10 kHz
    assert values["band_min_db"] == pytest.approx(32.0, abs=0.01)
    assert values["band_min_hz"] == pytest.approx(50.1e3, rel=0.01)
    assert values["vtap_band_min_db"] == pytest.approx(35.0, abs=0.01)
    assert values["vtap_band_min_hz"] == pytest.approx(1e4, rel=0.01)
    assert values["dc_db"] == pytest.approx(60.0, abs=0.01)
    assert values["at_10khz_db"] == pytest.approx(56.06, abs=0.01)
    assert values["at_1mhz_db"] == pytest.approx(59.97, abs=0.01)


def test_command_line_psrr_needs_the_tap(tmp_path):
    table = tmp_path / "psrr.txt"
    table.write_text("".join(" ".join(line.split()[:3]) + "\n" for line in (CASES / "psrr_band_known.txt").read_text().split("\n") if line))
    done = subprocess.run([sys.executable, str(CASES.parents[1] / "tools" / "measure.py"), "psrr", "psrr.txt"],
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "mag(v(xdut.vtap))" in done.stderr


# supply steps

def stepped(first, second, before=None):
    """A 1.8 V supply that falls to 1.62 V from 20 us to 30 us, and an output at 0.5 V with two bumps after it."""
    times = [k * 0.25e-6 for k in range(401)]
    supply = [1.8 if t <= 20e-6 else max(1.62, 1.8 - 0.18 * (t - 20e-6) / 10e-6) for t in times]
    output = [0.5 + first * math.exp(-((t - 35e-6) / 3e-6) ** 2) + second * math.exp(-((t - 60e-6) / 3e-6) ** 2) for t in times]
    if before is not None:
        output = [value + before * max(0.0, 1 - t / 20e-6) for t, value in zip(times, output)]
    return times, supply, output


def test_step_excursion_takes_the_larger_bump_in_both_orders():
    for first, second in ((-4e-3, 2.5e-3), (2.5e-3, -4e-3), (4e-3, -2.5e-3), (-2.5e-3, 4e-3)):
        settled, excursion = measure.step_excursion(*stepped(first, second))
        assert settled == pytest.approx(0.5, abs=1e-9)
        assert excursion == pytest.approx(4e-3, rel=1e-3)


def test_step_excursion_settles_on_the_last_sample_before_the_step():
    times, supply, output = stepped(-4e-3, 0.0, before=0.01)
    settled, excursion = measure.step_excursion(times, supply, output)
    assert settled == pytest.approx(0.5, abs=1e-6)
    assert excursion == pytest.approx(4e-3, rel=1e-3)


def test_step_excursion_refuses_a_flat_or_early_supply():
    times, supply, output = stepped(-4e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.step_excursion(times, [1.8] * len(times), output)
    with pytest.raises(measure.MeasureError):
        measure.step_excursion(times, [1.62] + supply[1:], output)
    with pytest.raises(measure.MeasureError):
        measure.step_excursion(times[::-1], supply, output)
    with pytest.raises(measure.MeasureError):
        measure.step_excursion(times, supply, output[:-1])


def test_command_line_supply_step():
    done = subprocess.run([sys.executable, str(CASES.parents[1] / "tools" / "measure.py"), "supply_step",
                           "supply_step_known_10us.txt", "supply_step_known_1us.txt"],
                          env={"SIGNOFF_DIR": str(CASES)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.split("\n") if line)}
    # 10 us edges: V_i dips 4 mV and rises 2.5 mV, V_im rises 3 mV and dips 1 mV; 1 us edges: 6 mV and 5 mV
    assert values["vi_step_pct"] == pytest.approx(0.8, rel=1e-3)
    assert values["vim_step_pct"] == pytest.approx(0.6, rel=1e-3)
    assert values["vi_step_1us_mv"] == pytest.approx(6.0, rel=1e-3)
    assert values["vim_step_1us_mv"] == pytest.approx(5.0, rel=1e-3)
    assert values["core_a_v"] == pytest.approx(0.68, rel=1e-6)


def test_command_line_supply_step_needs_the_core_and_both_runs():
    for files in (["supply_step_no_core.txt", "supply_step_known_1us.txt"], ["supply_step_known_10us.txt", "absent.txt"]):
        done = subprocess.run([sys.executable, str(CASES.parents[1] / "tools" / "measure.py"), "supply_step", *files],
                              env={"SIGNOFF_DIR": str(CASES)}, capture_output=True, text=True)
        assert done.returncode != 0
        assert "Error" in done.stderr
