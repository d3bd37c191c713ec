"""Model equations and fits"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import ctia_bias_model as cbm  # noqa: E402
import measure  # noqa: E402

K = cbm.BOLTZMANN_EV


def textbook_vbe(current, kelvin, is0, eg, xti, nominal=300.15):
    """V_BE(T) = Eg - (Eg - V_BE0) T/T0 - XTI V_T ln(T/T0) at constant current."""
    vbe0 = K * nominal * math.log(current / is0)
    return eg - (eg - vbe0) * kelvin / nominal - xti * K * kelvin * math.log(kelvin / nominal)


# pnp law
def test_vbe_matches_textbook_form():
    pnp = cbm.Pnp(math.log(1e-17), 3.0, 1.12, 1.0)
    for temp in (-40.0, 27.0, 85.0):
        expected = textbook_vbe(1e-6, temp + 273.15, 1e-17, 1.12, 3.0)
        assert pnp.vbe(1e-6, temp) == pytest.approx(expected, abs=1e-9)


def test_vbe_falls_about_two_millivolts_a_kelvin():
    pnp = cbm.Pnp(math.log(1e-17), 3.0, 1.12, 1.0)
    slope = (pnp.vbe(1e-6, 85.0) - pnp.vbe(1e-6, -40.0)) / 125.0
    assert -2.3e-3 < slope < -1.3e-3


def test_eight_units_give_vt_ln8():
    pnp = cbm.Pnp(math.log(1e-17), 3.0, 1.12, 1.0)
    difference = pnp.vbe(1e-6, 27.0) - pnp.vbe(1e-6, 27.0, units=8)
    assert difference == pytest.approx(K * 300.15 * math.log(8), rel=1e-9)


def test_current_inverts_vbe():
    pnp = cbm.Pnp(math.log(2e-17), 3.5, 1.15, 1.02)
    assert pnp.current(pnp.vbe(1.7e-6, -12.0), -12.0) == pytest.approx(1.7e-6, rel=1e-9)


def test_pnp_fit_recovers_its_parameters():
    truth = cbm.Pnp(math.log(3e-17), 4.0, 1.17, 1.01)
    temps, currents = np.meshgrid(np.arange(-40, 86, 5.0), [0.5e-6, 1e-6, 2e-6, 4e-6])
    temps, currents = temps.ravel(), currents.ravel()
    fitted, residual = cbm.fit_pnp(temps, currents, truth.vbe(currents, temps))
    assert residual < 1e-6
    assert fitted.eg == pytest.approx(1.17, abs=2e-3)
    assert fitted.n == pytest.approx(1.01, abs=1e-3)
    assert fitted.vbe(1.3e-6, 50.0) == pytest.approx(truth.vbe(1.3e-6, 50.0), abs=1e-6)


def test_pnp_fit_needs_several_currents():
    temps = np.arange(-40, 86, 5.0)
    with pytest.raises(cbm.ModelError):
        cbm.fit_pnp(temps, np.full(temps.shape, 1e-6), np.full(temps.shape, 0.6))


def test_pnp_rejects_zero_current():
    with pytest.raises(cbm.ModelError):
        cbm.Pnp(math.log(1e-17), 3.0, 1.12, 1.0).vbe(0.0, 27.0)


# resistors
def test_resistor_fit_recovers_its_coefficients():
    temps = np.arange(-40, 86, 5.0)
    truth = cbm.Resistor(6.8e3, -1.2e-3, 4e-6)
    fitted = cbm.fit_resistor(temps, truth.at(temps))
    assert fitted.r0 == pytest.approx(6.8e3, rel=1e-9)
    assert fitted.tc1 == pytest.approx(-1.2e-3, rel=1e-6)
    assert fitted.tc2 == pytest.approx(4e-6, rel=1e-6)


@pytest.mark.parametrize("ohms", [[1e3, -1e3, 1e3], [1e3, float("nan"), 1e3], [1e3, 1e3]])
def test_resistor_fit_rejects_bad_data(ohms):
    with pytest.raises(cbm.ModelError):
        cbm.fit_resistor([-40.0, 27.0, 85.0][:len(ohms)], ohms)


# Banba core
def ideal_core(units=8.0, ratio=0.5):
    pnp = cbm.Pnp(math.log(1e-17), 3.0, 1.12, 1.0)
    flat = cbm.Resistor
    return cbm.Core(pnp, flat(570e3, 0, 0), flat(570e3, 0, 0), flat(54e3, 0, 0), units, ratio, ratio)


def test_balance_of_ideal_parts_matches_closed_form():
    core = ideal_core()
    current = core.branch_current(27.0)
    ptat = K * 300.15 * math.log(8.0) / 54e3
    expected = ptat + core.pnp.vbe(ptat, 27.0) / 570e3
    assert current == pytest.approx(expected, rel=1e-6)


def test_offset_raises_the_current_by_vos_over_k_r1():
    core = ideal_core()
    base = core.branch_current(27.0)
    raised = core.branch_current(27.0, offset=1e-3)
    lowered = core.branch_current(27.0, offset=-1e-3)
    step = 1e-3 / (0.5 * 54e3)
    assert raised - base == pytest.approx(step, rel=0.2)
    assert base - lowered == pytest.approx(step, rel=0.2)


def test_core_nodes_solve_their_branches():
    core = ideal_core()
    va = core.va(2e-6, 27.0)
    assert va / 570e3 + core.pnp.current(va, 27.0) == pytest.approx(2e-6, rel=1e-9)
    vb = core.vb(2e-6, 27.0)
    iq2 = 2e-6 - vb / 570e3
    assert iq2 * 54e3 + core.pnp.vbe(iq2, 27.0, 8.0) == pytest.approx(vb, abs=1e-9)


# string, trim and outputs
def flat_reference(current, vi_offset=0.0, vim_offset=0.0):
    core = ideal_core()
    string = cbm.TapString(cbm.Resistor(200e3, 0, 0), cbm.Resistor(1e3, 0, 0))
    reference = cbm.Reference(core, string, lambda t: 0.0, lambda t: vi_offset, lambda t: vim_offset)
    reference.tap_current = lambda temp: current
    return reference


def test_tap_voltage_follows_the_code():
    reference = flat_reference(2e-6)
    assert reference.vtap(0, 27.0) == pytest.approx(0.400)
    assert reference.vtap(31, 27.0) == pytest.approx(0.462)


def test_trim_picks_the_nearest_code():
    assert flat_reference(2.2e-6).trim() == round((0.5 / 2.2e-6 - 200e3) / 1e3)
    assert flat_reference(2.3e-6).trim() == 17
    assert flat_reference(2.3e-6, vi_offset=2.3e-3).trim() == 16


def test_trim_stops_at_the_ends():
    assert flat_reference(3e-6).trim() == 0
    assert flat_reference(1e-6).trim() == 31


def test_buffer_offsets_reach_each_output():
    vi, vim = flat_reference(2e-6, vi_offset=1e-3, vim_offset=-2e-3).outputs(5, 27.0)
    assert vi == pytest.approx(0.411)
    assert vim == pytest.approx(0.408)


def test_code_outside_the_string_fails():
    with pytest.raises(cbm.ModelError):
        flat_reference(2e-6).vtap(32, 27.0)


# figures
def test_box_tempco_of_a_known_line():
    temps = np.arange(-40, 86, 5.0)
    values = 0.5 * (1 + 20e-6 * (temps - 27))
    assert measure.box_tempco_ppm(temps, values) == pytest.approx(20.0, rel=1e-3)


def test_white_noise_integral():
    frequencies = np.logspace(0, 6, 121)
    assert cbm.integrate_noise(frequencies, np.full(121, 100e-9)) == pytest.approx(100e-9 * math.sqrt(999999), rel=1e-9)


def test_noise_needs_rising_frequencies():
    with pytest.raises(cbm.ModelError):
        cbm.integrate_noise([10.0, 1.0], [1e-9, 1e-9])


def test_interpolator_refuses_to_extrapolate():
    at = cbm.interpolator([-40.0, 85.0], [1.0, 2.0])
    assert at(22.5) == pytest.approx(1.5)
    with pytest.raises(cbm.ModelError):
        at(90.0)


def test_lowpass_power_at_and_above_its_corner():
    power = cbm.lowpass_power([0.0, 700.0, 7000.0], 700.0)
    assert power == pytest.approx([1.0, 0.5, 1 / 101])
    with pytest.raises(cbm.ModelError):
        cbm.lowpass_power([1.0], 0.0)


def test_filter_noise_is_4ktr_below_the_corner_and_kt_over_c_in_all():
    resistance, corner = 15e6, 700.0
    frequencies = np.logspace(-1, 8, 9001)
    density = cbm.filter_noise(frequencies, corner, resistance, 27.0)
    kt = cbm.BOLTZMANN * 300.15
    assert density[0] == pytest.approx(4 * kt * resistance, rel=1e-6)
    capacitance = 1 / (2 * math.pi * resistance * corner)
    assert cbm.integrate_noise(frequencies, np.sqrt(density)) == pytest.approx(math.sqrt(kt / capacitance), rel=1e-3)


def test_flicker_noise_falls_as_one_over_f():
    assert cbm.flicker_noise([1.0, 10.0, 100.0], 2e-12) == pytest.approx([2e-12, 2e-13, 2e-14])
