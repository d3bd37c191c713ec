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


def test_command_line_startup_prints_the_restart(tmp_path):
    (tmp_path / "run.log").write_text("vi_ref_v = 0.5\nvim_ref_v = 0.5\n"
                                      "vi_60_v = 0.5\nvi_300_v = 0.5\nvim_60_v = 0.5\nvim_300_v = 0.5\n"
                                      "vi_restart_ref_v = 0.5\nvi_restart_early_v = 0.49\nvi_restart_late_v = 0.5\n")
    done = subprocess.run([sys.executable, str(CASES.parents[1] / "tools" / "measure.py"), "startup", "run.log"],
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0
    assert "restart_error_pct = 2" in done.stdout
    (tmp_path / "run.log").write_text("vi_ref_v = 0.5\nvim_ref_v = 0.5\n"
                                      "vi_60_v = 0.5\nvi_300_v = 0.5\nvim_60_v = 0.5\nvim_300_v = 0.5\n")
    done = subprocess.run([sys.executable, str(CASES.parents[1] / "tools" / "measure.py"), "startup", "run.log"],
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "restart" in done.stderr


def test_columns_come_in_the_order_asked(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(" frequency mag(v(vi)) mag(v(vdd))\n 1 0.001 1\n 10 0.002 1\n")
    assert measure.read_columns(table, ["mag(v(vdd))", "frequency"]) == [[1.0, 1.0], [1.0, 10.0]]
    with pytest.raises(measure.MeasureError):
        measure.read_columns(table, ["frequency", "mag(v(vim))"])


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
