"""Model Monte Carlo"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import ctia_bias_model as cbm  # noqa: E402
import montecarlo  # noqa: E402


def parameters(opamp_offset=0.0):
    temps = [-40.0, 27.0, 85.0]
    flat = lambda r0: {"r0": r0, "tc1": 0.0, "tc2": 0.0}
    return {
        "temps": temps, "pnp": {"log_is0": math.log(1e-17), "xti": 3.0, "eg": 1.12, "n": 1.0},
        "r2a": flat(570e3), "r2b": flat(570e3), "r1": flat(54e3), "units": 8.0, "ka": 0.5, "kb": 0.5,
        "bottom": flat(214e3), "segment": flat(0.9e3), "b_ratio": [1.0] * 3, "top_ratio": [1.0] * 3,
        "opamp_offset": [opamp_offset] * 3, "buffer_offset": [0.0] * 3,
    }


def test_model_rebuilds_from_its_parameters():
    reference = cbm.reference_from(parameters())
    ptat = cbm.BOLTZMANN_EV * 300.15 * math.log(8) / 54e3
    assert reference.core.branch_current(27.0) == pytest.approx(ptat + reference.core.pnp.vbe(ptat, 27.0) / 570e3)


def test_missing_parameter_fails():
    broken = parameters()
    del broken["r1"]
    with pytest.raises(cbm.ModelError):
        cbm.reference_from(broken)


def test_shift_moves_one_parameter_the_right_way():
    base = parameters()
    assert montecarlo.shifted(base, "r1", 0.01)["r1"]["r0"] == pytest.approx(54e3 * 1.01)
    assert montecarlo.shifted(base, "units", -0.1)["units"] == pytest.approx(7.2)
    assert montecarlo.shifted(base, "opamp_offset", 1e-3)["opamp_offset"] == [1e-3] * 3
    assert base["r1"]["r0"] == 54e3


def test_offset_raises_the_tap_current():
    assert np.all(montecarlo.tap_currents(parameters(1e-3)) > montecarlo.tap_currents(parameters(0.0)))


def test_spread_of_known_samples():
    samples = [parameters(offset) for offset in np.linspace(-1e-3, 1e-3, 11)]
    sigmas = montecarlo.spread(samples)
    assert sigmas["opamp_offset"] == pytest.approx(np.std(np.linspace(-1e-3, 1e-3, 11), ddof=1))
    assert sigmas["r1"] == 0.0


def test_spread_needs_ten_samples():
    with pytest.raises(cbm.ModelError):
        montecarlo.spread([parameters()] * 9)


def test_dies_without_spread_all_trim_alike():
    codes, vi, vim, untrimmed = montecarlo.dies(parameters(), [parameters()] * 10, 20, 1)
    reference = cbm.reference_from(parameters())
    assert np.all(codes == reference.trim())
    assert np.allclose(vi, vim)
    assert np.allclose(untrimmed, reference.outputs(16, 27.0)[0])
    assert abs(vi[0, np.argmin(np.abs(montecarlo.TEMPS - 27))] - 0.5) < 0.003


def test_offset_spread_reaches_the_codes():
    offsets = np.linspace(-2e-3, 2e-3, 11)
    samples = [parameters(offset) for offset in offsets]
    codes, vi, vim, untrimmed = montecarlo.dies(parameters(), samples, 4000, 1)
    core = cbm.reference_from(parameters()).core
    sigma = np.std(offsets, ddof=1)
    expected = core.branch_current(27.0, sigma) / core.branch_current(27.0) - 1
    assert np.std(untrimmed) / np.mean(untrimmed) == pytest.approx(expected, rel=0.1)
    assert np.corrcoef(untrimmed, codes)[0, 1] < -0.9


def test_box_tempco_of_known_dies():
    vi = np.vstack([0.5 * (1 + 10e-6 * (montecarlo.TEMPS - 27)), 0.5 * (1 - 40e-6 * (montecarlo.TEMPS - 27))])
    assert montecarlo.box_tempcos(vi) == pytest.approx([10.0, 40.0], rel=1e-3)


def test_missing_run_fails(tmp_path):
    with pytest.raises(cbm.ModelError):
        montecarlo.load(tmp_path / "tt" / "model.json")
