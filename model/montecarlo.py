#!/usr/bin/env python3
"""Monte Carlo of trim, tempco and V_im - V_i over many dies"""

import argparse
import copy
import json
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import ctia_bias_model as cbm  # noqa: E402

# the bench's temperatures and 27 C, where each die is trimmed
TEMPS = np.union1d(np.arange(-40.0, 85.0 + 0.1, 5.0), [cbm.NOMINAL_C])
SHIFT = 7

# Parameters that mismatch moves, each with how a deviation is applied
SPREAD = {
    "opamp_offset": "absolute",
    "top_ratio": "absolute",
    "b_ratio": "absolute",
    "units": "relative",
    "ka": "absolute",
    "kb": "absolute",
    "r1": "relative",
    "r2a": "relative",
    "r2b": "relative",
}


JOINT = {**SPREAD, "bottom": "relative", "segment": "relative", "buffer_offset": "absolute"}


def nominal_value(parameters, name):
    """A parameter's value at 27 C."""
    value = parameters[name]
    if isinstance(value, dict):
        return value["r0"]
    if isinstance(value, list):
        return float(np.interp(cbm.NOMINAL_C, parameters["temps"], value))
    return value


def shifted(parameters, name, delta):
    """A copy of the parameters with one moved by delta (over every temperature)."""
    moved = copy.deepcopy(parameters)
    value = moved[name]
    if isinstance(value, dict):
        value["r0"] *= 1 + delta
    elif isinstance(value, list):
        moved[name] = [item + delta for item in value]
    elif SPREAD.get(name) == "relative":
        moved[name] = value * (1 + delta)
    else:
        moved[name] = value + delta
    return moved


def deviations(samples):
    """Each sample's deviation of every mismatched parameter from the samples' mean, relative
    where the parameter scales, in the order of SPREAD and then the string and the buffer."""
    if len(samples) < 10:
        raise cbm.ModelError(f"a spread needs ten or more samples, not {len(samples)}")
    columns = []
    for name, kind in JOINT.items():
        values = np.array([nominal_value(sample, name) for sample in samples])
        centred = values - np.mean(values)
        columns.append(centred / abs(np.mean(values)) if kind == "relative" else centred)
    return np.array(columns).T


def spread(samples):
    """One sigma of each parameter over the samples."""
    return dict(zip(JOINT, np.std(deviations(samples), axis=0, ddof=1).tolist()))


def tap_currents(parameters):
    """The string leg's current over temperature."""
    reference = cbm.reference_from(parameters)
    currents = []
    guess = None
    for temp in TEMPS:
        guess = reference.core.branch_current(temp, reference.opamp_offset(temp), guess)
        currents.append(reference.mirror_ratio(temp) * guess)
    return np.array(currents)


def sensitivities(nominal, sigmas):
    """Change of the tap current over temperature for a unit deviation of each parameter,
    found from a step of one sigma."""
    base = tap_currents(nominal)
    rows = {}
    for name in SPREAD:
        print(f"montecarlo: sensitivity to {name}", flush=True)
        step = sigmas[name] if sigmas[name] > 0 else 1e-6
        rows[name] = (tap_currents(shifted(nominal, name, step)) - base) / step
    return base, rows


def dies(nominal, samples, count, seed):
    """Trim code, trimmed V_i over temperature and V_im - V_i for each die. The parameters of a
    die are drawn jointly with the samples' covariance, so that ratios sharing a mirror leg keep
    their correlation, and the tap current moves linearly with them. V_im's buffer draws its own
    offset with the same sigma as V_i's."""
    generator = np.random.default_rng(seed)
    joint = deviations(samples)
    sigmas = spread(samples)
    base, rows = sensitivities(nominal, sigmas)
    draws = generator.multivariate_normal(np.zeros(len(JOINT)), np.cov(joint.T), size=count,
                                          method="eigh")
    column = {name: draws[:, index] for index, name in enumerate(JOINT)}
    currents = base + sum(np.outer(column[name], rows[name]) for name in SPREAD)

    reference = cbm.reference_from(nominal)
    bottom = reference.string.bottom.at(TEMPS) * (1 + column["bottom"][:, None])
    segment = reference.string.segment.at(TEMPS) * (1 + column["segment"][:, None])
    buffer = np.array([reference.buffer_offset_vi(t) for t in TEMPS])
    offset_vi = buffer + column["buffer_offset"][:, None]
    offset_vim = buffer + sigmas["buffer_offset"] * generator.standard_normal((count, 1))

    nominal_index = int(np.argmin(np.abs(TEMPS - cbm.NOMINAL_C)))
    untrimmed = currents[:, nominal_index] * (bottom[:, nominal_index] + 16 * segment[:, nominal_index])
    untrimmed += offset_vi[:, nominal_index]
    ideal = ((cbm.TARGET_V - offset_vi[:, nominal_index]) / currents[:, nominal_index]
             - bottom[:, nominal_index]) / segment[:, nominal_index]
    codes = np.clip(np.rint(ideal), 0, reference.string.taps - 1).astype(int)
    vi = currents * (bottom + codes[:, None] * segment) + offset_vi
    vim = currents * (bottom + codes[:, None] * segment) + offset_vim
    return codes, vi, vim, untrimmed


def box_tempcos(vi):
    nominal_index = int(np.argmin(np.abs(TEMPS - cbm.NOMINAL_C)))
    return np.ptp(vi, axis=1) / (vi[:, nominal_index] * np.ptp(TEMPS)) * 1e6


def load(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise cbm.ModelError(f"no model parameters in {path}")
    return json.loads(path.read_text())


def samples_in(folder):
    folder = pathlib.Path(folder)
    paths = sorted(folder.glob("*_sample_*/model.json"), key=lambda p: int(re.search(r"(\d+)$", p.parent.name).group(1)))
    return [load(path) for path in paths]


def report(codes, vi, vim, sigmas, args, count):
    """Figures of the run, with the dies that miss each bound."""
    tempcos = box_tempcos(vi)
    nominal_index = int(np.argmin(np.abs(TEMPS - cbm.NOMINAL_C)))
    trimmed = np.abs(vi[:, nominal_index] - cbm.TARGET_V) * 1e3
    difference = np.abs(vim - vi).max(axis=1) * 1e3
    outside = (codes - SHIFT < 0) | (codes + SHIFT > 31)
    return {
        "dies": count,
        "samples": args.samples_used,
        "tempco_ppm": {"mean": float(np.mean(tempcos)), "sigma": float(np.std(tempcos)),
                       "max": float(np.max(tempcos)), "over_60": int(np.sum(tempcos > 60))},
        "trimmed_error_mv": {"max": float(np.max(trimmed)), "over_1": int(np.sum(trimmed > 1.0))},
        "vim_vi_mv": {"mean": float(np.mean(difference)), "max": float(np.max(difference)),
                      "over_10": int(np.sum(difference > 10.0)), "over_4_5": int(np.sum(difference > 4.5))},
        "codes": {str(code): int(np.sum(codes == code)) for code in range(32)},
        "shift_outside_range": int(np.sum(outside)),
        "sigmas": sigmas,
    }


def markdown(figures, args):
    tempco, trimmed, difference = figures["tempco_ppm"], figures["trimmed_error_mv"], figures["vim_vi_mv"]
    count = figures["dies"]
    rows = [
        ("trimmed V_i box tempco, -40 to 85 C", f"{tempco['mean']:.1f} mean, {tempco['sigma']:.1f} sigma, "
         f"{tempco['max']:.1f} max ppm/C", f"{tempco['over_60']} over 60 ppm/C"),
        ("trimmed V_i at 27 C against 0.5 V", f"{trimmed['max']:.2f} mV max", f"{trimmed['over_1']} over 1 mV"),
        ("largest \\|V_im - V_i\\| over temperature", f"{difference['mean']:.2f} mean, {difference['max']:.2f} max mV",
         f"{difference['over_10']} over 10 mV, {difference['over_4_5']} over 4.5 mV"),
        (f"trim code +-{SHIFT} outside 0 to 31", f"{figures['shift_outside_range']} dies",
         f"{100 * figures['shift_outside_range'] / count:.2f}% of the dies"),
    ]
    codes = figures["codes"]
    histogram = " | ".join(f"{code}: {codes[code]}" for code in codes if codes[code])
    sigmas = ", ".join(f"{name} {value:.3g}" for name, value in figures["sigmas"].items())
    lines = [
        "# Model Monte Carlo at tt",
        "",
        "Generated by `make montecarlo` (model/montecarlo.py); do not edit.",
        "",
        f"The model was built from the model bench at tt, and each parameter's spread from the same bench "
        f"in {figures['samples']} mismatch samples (signoff sim benches/records/model_spread.toml). "
        f"{count} dies were drawn with seed {args.seed}, with the parameters' covariance over the samples. "
        "The tap current of each die moves linearly with each parameter's deviation, at the sensitivity "
        "that the model gives for a one-sigma step. V_im's buffer draws its own offset. Each die is "
        "trimmed to the code nearest 0.5 V at 27 C.",
        "",
        "| figure | value | dies outside |",
        "|---|---|---|",
        *[f"| {name} | {value} | {outside} |" for name, value, outside in rows],
        "",
        f"Trim codes (code: dies): {histogram}. Their sigma is {figures['code_sigma']:.2f} codes, and "
        f"V_i at code 16 before trim has a sigma of {figures['untrimmed_sigma_pct']:.2f}%. As a check, "
        f"the transistors' own trim search in the {figures['samples']} samples of the spread run chose codes "
        f"with a mean of {figures['transistor_code_mean']:.1f} and a sigma of {figures['transistor_code_sigma']:.2f}.",
        "",
        f"Spreads used (one sigma, relative for resistors, units and string segments, volts for offsets): {sigmas}.",
        "",
        "![Monte Carlo histograms](montecarlo.png)",
        "",
    ]
    return "\n".join(lines)


def plot(codes, vi, vim, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), dpi=90)
    axes[0].hist(codes, bins=np.arange(-0.5, 32.5, 1.0), color="tab:blue")
    axes[0].axvspan(-0.5, SHIFT - 0.5, color="tab:red", alpha=0.15)
    axes[0].axvspan(31.5 - SHIFT, 31.5, color="tab:red", alpha=0.15)
    axes[0].set(xlabel="trim code", ylabel="dies", title="Trim code")
    axes[1].hist(box_tempcos(vi), bins=50, color="tab:green")
    axes[1].axvline(60, color="tab:red")
    axes[1].set(xlabel="box tempco (ppm/C)", title="V_i tempco, trimmed")
    axes[2].hist(np.abs(vim - vi).max(axis=1) * 1e3, bins=50, color="tab:purple")
    axes[2].set(xlabel="|V_im - V_i| (mV)", title="|V_im - V_i|")
    figure.suptitle(f"Model Monte Carlo, {len(codes)} dies at tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nominal", help="model.json of the model bench at tt without mismatch")
    parser.add_argument("runs", help="the model bench's folder of mismatch runs (tt_sample_N)")
    parser.add_argument("--dies", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--markdown", required=True, help="figures written here")
    parser.add_argument("--png", required=True, help="histograms drawn here")
    args = parser.parse_args()
    try:
        nominal = load(args.nominal)
        samples = samples_in(args.runs)
        args.samples_used = len(samples)
        print(f"montecarlo: spread from {len(samples)} mismatch samples", flush=True)
        sigmas = spread(samples)
        codes, vi, vim, untrimmed = dies(nominal, samples, args.dies, args.seed)
        transistor_codes = np.array([sample["transistor_code"] for sample in samples])
    except cbm.ModelError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    figures = report(codes, vi, vim, sigmas, args, args.dies)
    figures["untrimmed_sigma_pct"] = float(np.std(untrimmed) / np.mean(untrimmed) * 100)
    figures["code_sigma"] = float(np.std(codes))
    figures["transistor_code_mean"] = float(np.mean(transistor_codes))
    figures["transistor_code_sigma"] = float(np.std(transistor_codes, ddof=1))
    pathlib.Path(args.markdown).write_text(markdown(figures, args))
    plot(codes, vi, vim, args.png)
    print(f"montecarlo: {args.dies} dies, tempco max {figures['tempco_ppm']['max']:.1f} ppm/C, "
          f"|V_im - V_i| max {figures['vim_vi_mv']['max']:.2f} mV, "
          f"{figures['shift_outside_range']} dies whose code +-{SHIFT} leaves 0 to 31", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
