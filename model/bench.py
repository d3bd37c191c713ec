#!/usr/bin/env python3
"""Model bench: block fits, the model's V_i against the transistors'"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import ctia_bias_model as cbm  # noqa: E402
from measure import MeasureError, box_tempco_ppm, printed_values, read_columns  # noqa: E402

DECKS = ROOT / "model" / "decks"
PARENTS = [ROOT / "spice" / "bandgap.sp", ROOT / "spice" / "ctia_bias.sp"]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TEMPS = np.arange(-40.0, 85.0 + 0.1, 5.0)
CORE_CURRENTS = ["10n", "1.5u", "2u", "2.5u", "3u", "4u"]
RESISTIVE_CURRENT = "10n"
SWEEP_TEMPERATURE = "temp-sweep"


class BenchError(RuntimeError):
    """A fixture failed or gave no usable data."""


def amps(text):
    scale = {"n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]]


def kit_cell(name, library):
    """One standard cell's subcircuit from the kit's netlist."""
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", library, re.M | re.S)
    if not match:
        raise BenchError(f"the kit has no {name}")
    return match.group(0)


def parents_text(cells_text, kit_netlist=KIT_CELLS, root=ROOT):
    """The parent cells without their includes, because the listed cells come from the netlist,
    and the kit's standard cells that only the parents place."""
    lines = []
    for path in PARENTS:
        for line in path.read_text().splitlines():
            if line.lower().startswith(".include"):
                continue
            lines.append(line.replace("$ROOT", str(root)))
    text = "\n".join(lines) + "\n"
    defined = set(re.findall(r"^\.subckt (\S+)", cells_text, re.M | re.I))
    placed = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", text, re.M)) - defined
    if placed:
        library = pathlib.Path(kit_netlist).read_text()
        text += "\n".join(kit_cell(name, library) for name in sorted(placed)) + "\n"
    return text


def check_log(text, deck):
    bad = [line for line in text.splitlines()
           if line.startswith("Error") or "no such vector" in line or "out of interval" in line]
    if bad:
        raise BenchError(f"{deck}: {bad[0].strip()}")


class Fixtures:
    """Writes and runs the block decks in the run folder."""

    def __init__(self, folder, header, cells):
        self.folder = pathlib.Path(folder)
        self.fill = {"@HEADER@": str(header), "@CELLS@": str(cells),
                     "@PARENTS@": str(self.folder / "parents.spice"), "@ROOT@": str(ROOT)}
        (self.folder / "parents.spice").write_text(parents_text(pathlib.Path(cells).read_text()))

    def run(self, name, **extra):
        text = (DECKS / f"{name}.sp").read_text()
        for key, value in {**self.fill, **extra}.items():
            text = text.replace(key, value)
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        print(f"running {name}", flush=True)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}")
        check_log(log, name)
        return log


def temperature_table(fixtures, name, columns):
    """The named columns of a temperature sweep, which must run over TEMPS."""
    temps, *values = map(np.array, read_columns(fixtures.folder / name, [SWEEP_TEMPERATURE, *columns]))
    if temps.shape != TEMPS.shape or not np.allclose(temps, TEMPS):
        raise BenchError(f"{name} does not cover -40 to 85 C in 5 C steps")
    return values


# Core fits
def fit_core(fixtures):
    fixtures.run("core")
    tables = {current: temperature_table(fixtures, f"core_{current}", ["v(a)", "v(b)", "v(ta)", "v(tb)"])
              for current in CORE_CURRENTS}
    quiet_a, quiet_b, quiet_ta, quiet_tb = tables[RESISTIVE_CURRENT]
    r2a = cbm.fit_resistor(TEMPS, quiet_a / amps(RESISTIVE_CURRENT))
    r2b = cbm.fit_resistor(TEMPS, quiet_b / amps(RESISTIVE_CURRENT))
    ka = float(np.mean(quiet_ta / quiet_a))
    kb = float(np.mean(quiet_tb / quiet_b))

    # pnp currents on both sides: the branch current less the R2 current
    driven = [current for current in CORE_CURRENTS if current != RESISTIVE_CURRENT]
    side_t = np.concatenate([TEMPS for _ in driven])
    side_a = np.concatenate([tables[current][0] for current in driven])
    side_b = np.concatenate([tables[current][1] for current in driven])
    forced = np.concatenate([np.full(TEMPS.shape, amps(current)) for current in driven])
    iq1 = forced - side_a / r2a.at(side_t)
    iq2 = forced - side_b / r2b.at(side_t)

    # pnp law from Q1
    if np.any(iq1 <= 0):
        raise BenchError("Q1 carries no current at a forced point")
    pnp, pnp_residual = cbm.fit_pnp(side_t, iq1, side_a)

    # R1 and the unit count of Q2 from side b
    def residual(p):
        r1 = cbm.Resistor(*p[:3])
        return iq2 * r1.at(side_t) + pnp.vbe(iq2, side_t, math.exp(p[3])) - side_b

    result = optimize.least_squares(residual, [50e3, 0.0, 0.0, math.log(8.0)],
                                    x_scale=[1e4, 1e-3, 1e-6, 0.1], method="lm")
    if not result.success:
        raise BenchError(f"the R1 fit did not converge: {result.message}")
    r1 = cbm.Resistor(*result.x[:3])
    units = math.exp(result.x[3])
    core = cbm.Core(pnp, r2a, r2b, r1, units, ka, kb)
    fits = {"pnp_fit_mv": pnp_residual * 1e3, "side_b_fit_mv": float(np.max(np.abs(result.fun))) * 1e3}
    return core, fits


def fit_string(fixtures, current):
    fixtures.run("string", **{"@CURRENT@": f"{current:.6e}"})
    bottom, middle, top = temperature_table(fixtures, "string.txt", ["v(t0)", "v(t16)", "v(t31)"])
    string = cbm.TapString(cbm.fit_resistor(TEMPS, bottom / current),
                           cbm.fit_resistor(TEMPS, (top - bottom) / (31 * current)))
    middle = middle / current
    linearity = float(np.max(np.abs(string.resistance(16, TEMPS) - middle) / middle))
    return string, linearity


def following(name, node, temps, values):
    """A node that follows the values over temperature: 1 A into a resistor with a quadratic
    temperature coefficient, fitted to them."""
    fit = cbm.fit_resistor(temps, values)
    return (f"i{name} 0 {node} dc 1\n"
            f"r{name} {node} 0 {fit.r0:.9g} tc1={fit.tc1:.9g} tc2={fit.tc2:.9g}")


def working_nodeset(core, temp, top=None):
    """A .nodeset of the core's working state at one temperature, and of the string top if given."""
    current = core.branch_current(temp)
    va, vb = core.va(current, temp), core.vb(current, temp)
    line = (f".nodeset v(xloop.a)={va:.4f} v(xloop.b)={vb:.4f} v(xloop.ta)={core.ka * va:.4f} "
            f"v(xloop.tb)={core.kb * vb:.4f}")
    if top is not None:
        line += f" v(xloop.t31)={current * top.resistance(31, temp):.4f}"
    return line


def mirror(fixtures, core, string):
    """Gate line and leg ratios at the branch current, from the mirror's own drain currents."""
    taps = [core.branch_current(t) * string.resistance(16, t) for t in TEMPS]
    fixtures.run("mirror", **{"@TAP@": following("ref", "ref", TEMPS, taps),
                              "@NODESET@": working_nodeset(core, TEMPS[0], string)})
    levels, errors, top_ratio, b_ratio = temperature_table(
        fixtures, "mirror.txt", ["v(vbp)", "tap_error", "top_ratio", "b_ratio"])
    if np.max(np.abs(errors)) > 5e-3:
        raise BenchError(f"the gate-line servo misses the tap by {np.max(np.abs(errors)) * 1e3:.3f} mV")
    return levels, top_ratio, b_ratio


def spectrum(fixtures, name):
    frequency, density = read_columns(fixtures.folder / name, ["frequency", "onoise_spectrum"])
    return np.array(frequency), np.array(density) ** 2


def opamp_offsets(fixtures, core, vbp):
    """Offset over temperature, and the input noise at the corner's temperature."""
    common = [core.ka * core.va(core.branch_current(t), t) for t in TEMPS]
    fixtures.run("opamp", **{"@COMMON@": following("common", "inn", TEMPS, common),
                             "@GATE@": following("gate", "drive", TEMPS, vbp)})
    return temperature_table(fixtures, "opamp.txt", ["offset"])[0], spectrum(fixtures, "opamp_noise.txt")


def buffer_offsets(fixtures, taps, vbp):
    """Offset over temperature, and the output noise at the corner's temperature."""
    fixtures.run("buffer", **{"@TAP@": following("tap", "inp", TEMPS, taps),
                              "@GATE@": following("gate", "vbp", TEMPS, vbp)})
    return temperature_table(fixtures, "buffer.txt", ["offset"])[0], spectrum(fixtures, "buffer_noise.txt")


def flicker_coefficient(frequencies, psd, white, below_hz=10.0):
    """Density squared at 1 Hz of the 1/f part of a spectrum above its white level, from the
    points below the given frequency."""
    frequencies, psd = np.asarray(frequencies, dtype=float), np.asarray(psd, dtype=float)
    low = frequencies < below_hz
    if np.count_nonzero(low) < 5:
        raise BenchError("too few noise points for the 1/f fit")
    return max(float(np.median((psd[low] - white) * frequencies[low])), 0.0)


def core_flicker(fixtures, core, temp):
    """1/f coefficient of the core's noise at the op-amp's inputs, at its working current."""
    current = core.branch_current(temp)
    fixtures.run("core_noise", **{"@CURRENT@": f"{current:.6e}",
                                  "@CURRENT_B@": f"{current * core.b_ratio(temp):.6e}"})
    frequencies, psd = spectrum(fixtures, "core_noise.txt")
    return flicker_coefficient(frequencies, psd, cbm.core_input_noise(core, current, temp))


def filter_corner(frequencies, response):
    """The -3 dB frequency of a low-pass response, interpolated over log frequency."""
    frequencies, power = np.asarray(frequencies, dtype=float), np.asarray(response, dtype=float) ** 2
    if abs(power[0] - 1) > 0.02:
        raise BenchError(f"the filter passes {power[0] ** 0.5:.3f} of the tap at {frequencies[0]:g} Hz, not 1")
    below = np.nonzero(power < 0.5)[0]
    if below.size == 0:
        raise BenchError("the filter's response never falls by 3 dB in the sweep")
    k = below[0]
    share = (power[k - 1] - 0.5) / (power[k - 1] - power[k])
    return float(np.exp(np.log(frequencies[k - 1]) + share * np.log(frequencies[k] / frequencies[k - 1])))


def filter_resistance(frequencies, psd, corner_hz, temp_c):
    """The resistance whose thermal noise gives the filter's white level below a tenth of its corner."""
    white = np.asarray(psd, dtype=float)[np.asarray(frequencies, dtype=float) < corner_hz / 10]
    if white.size < 5:
        raise BenchError("too few noise points below the filter's corner")
    return float(np.median(white)) / (4 * cbm.BOLTZMANN * (temp_c + cbm.KELVIN))


def fit_filter(fixtures, tap, gate, temp):
    """Corner and resistance of the tap filter at the corner's temperature."""
    fixtures.run("filter", **{"@TAP@": f"{tap:.6f}", "@GATE@": f"{gate:.6f}"})
    frequency, response = read_columns(fixtures.folder / "filter.txt", ["frequency", "response"])
    corner = filter_corner(frequency, response)
    noise_frequency, psd = spectrum(fixtures, "filter_noise.txt")
    return corner, filter_resistance(noise_frequency, psd, corner, temp)


def noise_transfer(columns):
    """Op-amp input noise to the tap in the closed loop, from the loop broken at the gate line:
    (amp / sense) tap / (1 - amp), each per volt on the gate line."""
    tap = columns["tap_re"] + 1j * columns["tap_im"]
    amp = columns["amp_re"] + 1j * columns["amp_im"]
    sense = columns["sense_re"] + 1j * columns["sense_im"]
    if np.any(np.abs(sense) == 0):
        raise BenchError("the broken loop shows no signal at the op-amp's inputs")
    return np.abs(amp / sense * tap / (1 - amp))


def loop_transfer(fixtures, core, gate, temp):
    """Noise transfer from the op-amp's inputs to the tap over frequency at code 16."""
    fixtures.run("top", **{"@GATE@": f"{gate:.6f}", "@NODESET@": working_nodeset(core, temp)})
    names = ["frequency", "tap_re", "tap_im", "amp_re", "amp_im", "sense_re", "sense_im"]
    columns = dict(zip(names, map(np.array, read_columns(fixtures.folder / "top.txt", names))))
    return columns["frequency"], noise_transfer(columns)


def transistor_sweep(fixtures):
    """The whole circuit trimmed at 27 C over temperature, and its .noise figure."""
    fixtures.run("sweep")
    temps, vi, vim = map(np.array, read_columns(fixtures.folder / "sweep.txt", [SWEEP_TEMPERATURE, "v(vi)", "v(vim)"]))
    printed = printed_values(fixtures.folder / "sweep.log")
    code, noise = printed.get("trim_code", []), printed.get("transistor_noise_uvrms", [])
    if len(code) != 1 or len(noise) != 1:
        raise BenchError("the whole-circuit log lacks its trim code or noise figure")
    return temps, vi, vim, int(code[0]), noise[0]


def build(fixtures, corner_temp):
    core, fits = fit_core(fixtures)
    current = core.branch_current(cbm.NOMINAL_C)
    string, linearity = fit_string(fixtures, current)
    vbp, top_ratio, b_ratio = mirror(fixtures, core, string)
    core.b_ratio = cbm.interpolator(TEMPS, b_ratio)
    opamp, opamp_noise = opamp_offsets(fixtures, core, vbp)
    opamp_at = cbm.interpolator(TEMPS, opamp)
    mirror_at = cbm.interpolator(TEMPS, top_ratio)
    taps = np.array([mirror_at(t) * core.branch_current(t, opamp_at(t)) * string.resistance(16, t)
                     for t in TEMPS])
    buffers, buffer_noise = buffer_offsets(fixtures, taps, vbp)
    buffer_at = cbm.interpolator(TEMPS, buffers)
    reference = cbm.Reference(core, string, opamp_at, buffer_at, buffer_at, mirror_at)
    gate = float(np.interp(corner_temp, TEMPS, vbp))
    transfer = loop_transfer(fixtures, core, gate, corner_temp)
    corner, resistance = fit_filter(fixtures, float(np.interp(corner_temp, TEMPS, taps)), gate, corner_temp)
    flicker = core_flicker(fixtures, core, corner_temp)
    parameters = {
        "pnp": vars(core.pnp), "r2a": vars(core.r2a), "r2b": vars(core.r2b), "r1": vars(core.r1),
        "units": core.units, "ka": core.ka, "kb": core.kb,
        "bottom": vars(string.bottom), "segment": vars(string.segment),
        "temps": TEMPS.tolist(), "opamp_offset": opamp.tolist(), "buffer_offset": buffers.tolist(),
        "gate_line": vbp.tolist(), "top_ratio": top_ratio.tolist(), "b_ratio": b_ratio.tolist(),
        "string_linearity": linearity, "filter_corner_hz": corner, "filter_ohms": resistance, "core_flicker": flicker, **fits,
    }
    return reference, parameters, (opamp_noise, buffer_noise, transfer, (corner, resistance), flicker)


def output_noise(reference, code, temp, spectra):
    """V_i noise density squared: the core's (with its 1/f part) and the op-amp's input noise through the closed
    loop to the tap, scaled from code 16 to the trimmed code and through the tap filter, plus
    the filter resistor's own noise and one buffer's own noise."""
    (frequencies, opamp_psd), (buffer_frequencies, buffer_psd), (loop_frequencies, transfer), filter_fit, flicker = spectra
    if not (np.allclose(frequencies, buffer_frequencies) and np.allclose(frequencies, loop_frequencies)):
        raise BenchError("the noise spectra and the loop are on different frequencies")
    corner, resistance = filter_fit
    scale = reference.string.resistance(code, temp) / reference.string.resistance(16, temp)
    core_psd = cbm.core_input_noise(reference.core, reference.core.branch_current(temp), temp)
    tap_psd = (transfer * scale) ** 2 * (opamp_psd + core_psd + cbm.flicker_noise(frequencies, flicker))
    density = (tap_psd * cbm.lowpass_power(frequencies, corner)
               + cbm.filter_noise(frequencies, corner, resistance, temp) + buffer_psd)
    return frequencies, density, float(transfer[0] * scale), core_psd


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 2
    try:
        fixtures = Fixtures(folder, header, cells)
        reference, parameters, spectra = build(fixtures, corner_temp)
        code = reference.trim()
        model_vi, model_vim = reference.sweep(code, TEMPS)
        code_vi = [reference.outputs(trial, cbm.NOMINAL_C)[0] for trial in range(reference.string.taps)]
        frequencies, density, gain, core_psd = output_noise(reference, code, corner_temp, spectra)
        model_noise = cbm.integrate_noise(frequencies, np.sqrt(density))
        temps, vi, vim, transistor_code, transistor_noise = transistor_sweep(fixtures)
        if not np.allclose(temps, TEMPS):
            raise BenchError("the whole-circuit sweep's temperatures differ from the model's")
    except (BenchError, MeasureError, cbm.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    vi_error = np.abs(model_vi - vi) * 1e3
    vim_error = np.abs(model_vim - vim) * 1e3
    parameters.update({"code": code, "model_vi": model_vi.tolist(), "model_vim": model_vim.tolist(),
                       "transistor_vi": vi.tolist(), "transistor_vim": vim.tolist(),
                       "transistor_code": transistor_code, "code_vi": code_vi,
                       "noise_frequency": frequencies.tolist(), "model_noise_density": np.sqrt(density).tolist(),
                       "offset_gain": gain})
    (folder / "model.json").write_text(json.dumps(parameters, indent=1))

    # Print the model's figures beside the transistors'
    figures = {
        "vi_error_mv": float(vi_error.max()),
        "vim_error_mv": float(vim_error.max()),
        "model_trim_code": code,
        "transistor_trim_code": transistor_code,
        "model_vi_tempco_ppm": box_tempco_ppm(TEMPS, model_vi),
        "transistor_vi_tempco_ppm": box_tempco_ppm(TEMPS, vi),
        "model_vi_25c_v": float(model_vi[np.argmin(np.abs(TEMPS - 25))]),
        "transistor_vi_25c_v": float(vi[np.argmin(np.abs(TEMPS - 25))]),
        "model_offset_gain": gain,
        "model_core_noise_nv": math.sqrt(core_psd) * 1e9,
        "model_filter_corner_hz": parameters["filter_corner_hz"],
        "model_filter_mohm": parameters["filter_ohms"] * 1e-6,
        "model_noise_uvrms": model_noise * 1e6,
        "transistor_noise_uvrms": transistor_noise,
        "pnp_fit_mv": parameters["pnp_fit_mv"],
        "side_b_fit_mv": parameters["side_b_fit_mv"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
