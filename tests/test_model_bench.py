"""Model bench helpers"""

import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import bench  # noqa: E402
from measure import read_table  # noqa: E402


# parents
def test_parents_lose_their_includes_and_gain_missing_kit_cells():
    cells = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    text = bench.parents_text(cells, CASES / "model_kit_cells.spice", root="/project")
    assert ".include" not in text.lower()
    assert ".subckt bandgap_loop" in text and ".subckt ctia_bias" in text
    assert "/project/build/rtl/selftest_cosim.so" in text
    assert text.count(".subckt sky130_fd_sc_hd__and2_1") == 1
    assert ".subckt sky130_fd_sc_hd__inv_1" not in text


def test_a_kit_cell_the_kit_lacks_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text("* no cells\n")
    with pytest.raises(bench.BenchError):
        bench.parents_text("", kit)


# logs
@pytest.mark.parametrize("line", ["Error: no such vector v(xloop.t31)",
                                  "Error: measure  vos  when(WHEN) : out of interval"])
def test_ngspice_errors_fail(line):
    with pytest.raises(bench.BenchError):
        bench.check_log(f"Circuit: fixture\n{line}\n", "fixture")


def test_a_clean_log_passes():
    bench.check_log("Circuit: fixture\nNote: Starting dynamic gmin stepping\n", "fixture")


# temperature-following source
def test_following_source_reproduces_a_quadratic():
    temps = np.arange(-40, 86, 5.0)
    values = 0.5 + 1e-4 * (temps - 27) - 2e-7 * (temps - 27) ** 2
    lines = bench.following("ref", "ref", temps, values).splitlines()
    assert lines[0] == "iref 0 ref dc 1"
    words = dict(word.split("=") for word in lines[1].split()[4:])
    r0 = float(lines[1].split()[3])
    at_85 = r0 * (1 + float(words["tc1"]) * 58 + float(words["tc2"]) * 58 ** 2)
    assert r0 == pytest.approx(0.5, rel=1e-9)
    assert at_85 == pytest.approx(values[-1], rel=1e-9)


# closed-loop noise transfer
def test_noise_transfer_of_a_known_loop():
    data = read_table(CASES / "model_top.txt")
    transfer = bench.noise_transfer({name: np.array(values) for name, values in data.items()})
    # amp / sense = -9900 at 1 Hz, so the tap moves 0.5 x 9900 / 100 = 49.5 a volt
    assert transfer[0] == pytest.approx(49.5)
    assert transfer[1] == pytest.approx(0.5 * 900 / 10)


# whole-circuit sweep
class Folder(bench.Fixtures):
    def __init__(self, folder, log):
        self.folder = folder
        self.log = log

    def run(self, name, **extra):
        (self.folder / f"{name}.log").write_text(self.log)
        return self.log


def test_sweep_reads_code_noise_and_outputs(tmp_path):
    shutil.copy(CASES / "model_sweep.txt", tmp_path / "sweep.txt")
    temps, vi, vim, code, noise = bench.transistor_sweep(Folder(tmp_path, (CASES / "model_sweep_ok.log").read_text()))
    assert code == 16 and noise == pytest.approx(211.757)
    assert list(temps) == [-40, 85] and vim[1] - vi[1] == pytest.approx(1e-4)


def test_sweep_without_its_noise_figure_fails(tmp_path):
    shutil.copy(CASES / "model_sweep.txt", tmp_path / "sweep.txt")
    with pytest.raises(bench.BenchError):
        bench.transistor_sweep(Folder(tmp_path, (CASES / "model_sweep_no_noise.log").read_text()))


def test_sweep_without_its_table_fails(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.transistor_sweep(Folder(tmp_path, (CASES / "model_sweep_ok.log").read_text()))


def test_core_fit_without_its_tables_fails(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.fit_core(Folder(tmp_path, ""))


# tap filter
def rc_response(corner, frequencies):
    return 1 / np.sqrt(1 + (frequencies / corner) ** 2)


def test_filter_corner_of_a_known_rc():
    frequencies = np.logspace(0, 6, 61)
    assert bench.filter_corner(frequencies, rc_response(700.0, frequencies)) == pytest.approx(700.0, rel=0.01)
    assert bench.filter_corner(frequencies, rc_response(1400.0, frequencies)) == pytest.approx(1400.0, rel=0.01)


def test_filter_corner_refuses_a_closed_bypass_or_no_corner():
    frequencies = np.logspace(0, 6, 61)
    with pytest.raises(bench.BenchError):
        bench.filter_corner(frequencies, 0.5 * rc_response(700.0, frequencies))
    with pytest.raises(bench.BenchError):
        bench.filter_corner(frequencies, np.ones(61))


def test_filter_resistance_from_its_white_noise():
    frequencies = np.logspace(0, 6, 61)
    kt = 1.380649e-23 * (85 + 273.15)
    psd = 4 * kt * 15e6 * rc_response(700.0, frequencies) ** 2
    assert bench.filter_resistance(frequencies, psd, 700.0, 85.0) == pytest.approx(15e6, rel=0.01)
    with pytest.raises(bench.BenchError):
        bench.filter_resistance(frequencies, psd, 20.0, 85.0)


# core 1/f
def test_flicker_coefficient_of_a_known_spectrum():
    frequencies = np.logspace(0, 6, 61)
    white = 4e-15
    assert bench.flicker_coefficient(frequencies, white + 3e-13 / frequencies, white) == pytest.approx(3e-13, rel=1e-6)
    assert bench.flicker_coefficient(frequencies, white + 6e-13 / frequencies, white) == pytest.approx(6e-13, rel=1e-6)
    assert bench.flicker_coefficient(frequencies, np.full(61, white), white) == pytest.approx(0.0, abs=1e-30)


def test_flicker_coefficient_needs_low_frequencies():
    frequencies = np.logspace(2, 6, 41)
    with pytest.raises(bench.BenchError):
        bench.flicker_coefficient(frequencies, 1e-13 / frequencies, 0.0)
