#!/usr/bin/env python3
# Datasheet plots

import argparse
import json
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, printed_values, read_columns, step_excursion  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SUPPLY_STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": "-."}
CIRCUIT = "schematic with extracted core"
MODEL = "model"

SIZE_IN = (6.0, 3.5)
DPI = 90
MODEL_KEYS = ("temps", "model_vi", "transistor_vi", "model_vim", "transistor_vim", "code", "transistor_code")
TRIM_CODES = 32
RAMP_US = 10.0
STARTUP_CHECK_US = 60.0
# Stop the start-up plot at 300 us, because the nominal transient goes on to a forced restart at 305 us.
# The window must stay this wide to show the tap filter's bypass opening, some 100 us after release.
STARTUP_WINDOW_US = 300.0
TURN_ON_BAND_PCT = 0.1
PSRR_DC_MIN_DB = 50.0
PSRR_1MHZ_MIN_DB = 20.0
PSRR_BAND_MIN_DB = 30.0
PSRR_BAND_HZ = (1.0, 1e6)
STEP_LIMIT_PCT = 1.0
OFFSET_LIMIT_MV = 10.0
OFFSET_BIN_MV = 0.25


class DatasheetError(Exception):
    pass


# Read the run folders

def run_folder(spec, bench, corner):
    folder = pathlib.Path(spec) / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}")
    return folder


def columns(path, names):
    """The named columns of a wrdata table, each as a list."""
    try:
        return read_columns(path, names)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_psrr(path):
    """(frequencies in Hz, supply rejection in dB) from the psrr bench's table."""
    frequency, output, supply = columns(path, ["frequency", "mag(v(vi))", "mag(v(vdd))"])
    rejection = []
    for number, (vi, vdd) in enumerate(zip(output, supply), 2):
        if vi <= 0 or vdd <= 0:
            raise DatasheetError(f"{path}:{number}: a magnitude is not positive")
        rejection.append(20 * math.log10(vdd / vi))
    return frequency, rejection


def read_startup(path):
    """(time in us, V_i, V_im, supply) from the start-up bench's nominal transient."""
    time, vi, vim, vdd = columns(path, ["time", "v(vi)", "v(vim)", "v(vdd)"])
    return [t * 1e6 for t in time], vi, vim, vdd


def read_turn_on(path):
    """Turn-on time in us after the supply ramp, from the start-up bench's post.log."""
    if printed_value(path, "turn_on_settled") != 1:
        raise DatasheetError(f"{path}: V_i never settles within {TURN_ON_BAND_PCT:g}% of its working point")
    turn_on = printed_value(path, "turn_on_us")
    if turn_on < 0:
        raise DatasheetError(f"{path}: a negative turn_on_us")
    return turn_on


def read_supply_step(path):
    """(time in us, V_i minus its settled value in mV, supply, settled V_i, largest excursion in %)."""
    time, vi, vdd = columns(path, ["time", "v(vi)", "v(vdd)"])
    try:
        settled, excursion = step_excursion(time, vdd, vi)
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if settled <= 0:
        raise DatasheetError(f"{path}: V_i settles at {settled:g} V before the first step")
    return ([t * 1e6 for t in time], [(v - settled) * 1e3 for v in vi], vdd, settled,
            excursion / settled * 100)


def read_noise(path):
    """(frequencies in Hz, output noise density of V_i in nV/rtHz)."""
    frequency, density = columns(path, ["frequency", "onoise_spectrum"])
    if any(value < 0 for value in density):
        raise DatasheetError(f"{path}: a negative noise density")
    return frequency, [value * 1e9 for value in density]


def printed_value(path, name):
    """The single value that a run printed as 'name = number'."""
    try:
        values = printed_values(path).get(name, [])
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    if len(values) != 1:
        raise DatasheetError(f"{path}: {len(values)} values of {name}, not one")
    if not math.isfinite(values[0]):
        raise DatasheetError(f"{path}: {name} is not finite")
    return values[0]


def read_model(path, keys=MODEL_KEYS):
    """The model bench's record, with every key that a plot needs."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}: the model bench has not written it")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    missing = [key for key in keys if key not in record]
    if missing:
        raise DatasheetError(f"{path} lacks the key {', '.join(missing)}")
    for key in keys:
        values = record[key] if isinstance(record[key], list) else [record[key]]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}: {key} holds a value that is not a finite number")
    lengths = {key: len(record[key]) for key in keys if isinstance(record[key], list)}
    sweeps = {key: length for key, length in lengths.items() if key != "code_vi"}
    if len(set(sweeps.values())) > 1:
        raise DatasheetError(f"{path}: sweeps of unequal length {sweeps}")
    if "code_vi" in keys and lengths.get("code_vi") != TRIM_CODES:
        raise DatasheetError(f"{path}: code_vi holds {lengths.get('code_vi', 'no list')}, not {TRIM_CODES} values")
    return record


def read_offset_samples(folder, corner, count):
    """|V_im - V_i| in mV of mismatch samples 1 to count at one corner."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = sorted(int(match.group(1)) for match in map(pattern.match, (entry.name for entry in folder.iterdir())) if match)
    if found != list(range(1, count + 1)):
        raise DatasheetError(f"{folder}: samples {found or 'none'} of {corner}, not 1 to {count}")
    values = [printed_value(folder / f"{corner}_sample_{number}" / "run.log", "vim_vi_mv") for number in found]
    if any(value < 0 for value in values):
        raise DatasheetError(f"{folder}: a negative |V_im - V_i|")
    return values


# Lay out a figure

def new_figure(title, source):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(f"{title}\n({source})", fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, axes, path):
    axes.xaxis.label.set_size(8)
    axes.yaxis.label.set_size(8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"  wrote {path} ({path.stat().st_size / 1024:.0f} kB)", flush=True)


# Draw each plot

def plot_vi_temperature(spec, path):
    records = {corner: read_model(run_folder(spec, "model", corner) / "model.json") for corner in CORNERS}
    figure, axes = new_figure("V_i against temperature, trimmed at 27 C", f"lines: {CIRCUIT}, markers: {MODEL}")
    apart = 0.0
    for corner, record in records.items():
        temps = record["temps"]
        axes.plot(temps, [v * 1e3 for v in record["transistor_vi"]], color=COLORS[corner], linewidth=1.2,
                  label=f"{corner} (trim code {record['transistor_code']}, model {record['code']})")
        axes.plot(temps, [v * 1e3 for v in record["model_vi"]], linestyle="none", marker="o", markersize=3,
                  markerfacecolor="none", color=COLORS[corner])
        for vi, vim in ((record["transistor_vi"], record["transistor_vim"]), (record["model_vi"], record["model_vim"])):
            apart = max(apart, max(abs(a - b) for a, b in zip(vi, vim)))
    print(f"  V_im lies within {apart * 1e6:.3g} uV of V_i and is not drawn", flush=True)
    axes.legend(fontsize=7)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("V_i (mV)")
    save(figure, axes, path)


def plot_psrr(spec, path):
    figure, axes = new_figure("V_i supply rejection with the 20 pF load", CIRCUIT)
    for corner in CORNERS:
        frequency, rejection = read_psrr(run_folder(spec, "psrr", corner) / "psrr.txt")
        axes.semilogx(frequency, rejection, color=COLORS[corner], linewidth=1.2, label=corner)
    axes.plot([frequency[0], 1e6], [PSRR_DC_MIN_DB, PSRR_1MHZ_MIN_DB], linestyle="none", marker="v", color="black",
              label="limits (DC, 1 MHz)")
    axes.plot(PSRR_BAND_HZ, [PSRR_BAND_MIN_DB] * 2, color="black", linewidth=1.0, linestyle="--",
              label=f"limit {PSRR_BAND_MIN_DB:g} dB, 1 Hz to 1 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_ylim(top=axes.get_ylim()[1] + 25)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    save(figure, axes, path)


def plot_startup(spec, path):
    figure, axes = new_figure("Start-up after a 10 us supply ramp, nominal die", CIRCUIT)
    for corner in CORNERS:
        folder = run_folder(spec, "startup", corner)
        time, vi, vim, _ = read_startup(folder / "startup.txt")
        if time[-1] < STARTUP_WINDOW_US:
            raise DatasheetError(f"{corner}: the start-up transient ends at {time[-1]:.3g} us, before {STARTUP_WINDOW_US:g} us")
        try:
            turn_on = RAMP_US + read_turn_on(folder / "post.log")
        except DatasheetError as error:
            raise DatasheetError(f"{corner}: {error}") from None
        if turn_on > STARTUP_WINDOW_US:
            raise DatasheetError(f"{corner}: V_i turns on at {turn_on:.3g} us, after the {STARTUP_WINDOW_US:g} us window")
        shown = [k for k, t in enumerate(time) if t <= STARTUP_WINDOW_US]

        # Draw V_i wide and pale under a thin dashed V_im, because the nominal die's two outputs coincide.
        axes.plot([time[k] for k in shown], [vi[k] for k in shown], color=COLORS[corner], linewidth=2.4, alpha=0.4,
                  label=f"V_i {corner}, within {TURN_ON_BAND_PCT:g}% at {turn_on:.0f} us")
        axes.plot([turn_on], [numpy.interp(turn_on, time, vi)], linestyle="none", marker="o", markersize=5,
                  markerfacecolor="none", markeredgewidth=1.2, color=COLORS[corner])
        axes.plot([time[k] for k in shown], [vim[k] for k in shown], color=COLORS[corner], linewidth=0.9,
                  linestyle=(0, (3, 2)), label=f"V_im {corner}")
    axes.axvspan(0, RAMP_US, color="grey", alpha=0.2, label="supply ramp")
    axes.axvline(STARTUP_CHECK_US, color="black", linewidth=0.8, linestyle=":", label="1% check, 60 us")
    axes.plot([], [], linestyle="none", marker="o", markersize=5, markerfacecolor="none", color="black",
              label=f"turn-on, {TURN_ON_BAND_PCT:g}%")
    axes.set_xlim(0, STARTUP_WINDOW_US)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    save(figure, axes, path)


def plot_supply_step(spec, path):
    runs = {}
    for corner in CORNERS:
        try:
            runs[corner] = read_supply_step(run_folder(spec, "supply_step", corner) / "step_10us.txt")
        except DatasheetError as error:
            raise DatasheetError(f"{corner}: {error}") from None
    # Draw the band from the lowest settled value, which gives the tightest limit.
    band = min(settled for _, _, _, settled, _ in runs.values()) * STEP_LIMIT_PCT / 100 * 1e3

    figure, axes = new_figure("V_i through supply steps with 10 us edges", CIRCUIT)
    supply_axes = axes.twinx()
    supply_axes.tick_params(labelsize=8)
    for corner, (time, error, vdd, _, largest) in runs.items():
        axes.plot(time, error, color=COLORS[corner], linewidth=1.2, label=f"{corner}, largest {largest:.3f}%")
        supply_axes.plot(time, vdd, color="grey", linewidth=0.6, linestyle=SUPPLY_STYLES[corner])
    for corner in runs:
        axes.plot([], [], color="grey", linewidth=0.6, linestyle=SUPPLY_STYLES[corner], label=f"vdd {corner}")

    # Mark the limit band
    for level in (band, -band):
        axes.axhline(level, color="black", linewidth=0.8, linestyle=":")
    axes.plot([], [], color="black", linewidth=0.8, linestyle=":", label=f"limit ±{STEP_LIMIT_PCT:g}%, ±{band:.2f} mV")

    # Keep the traces above the supply axis
    axes.set_zorder(supply_axes.get_zorder() + 1)
    axes.patch.set_visible(False)
    # Leave room under the traces for the legend, and never clip an excursion beyond the band
    span = max([band] + [abs(value) for _, error, _, _, _ in runs.values() for value in error])
    axes.set_ylim(-2.6 * span, 1.6 * span)
    supply_axes.set_ylim(1.0, 2.1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V_i - settled V_i (mV)")
    supply_axes.set_ylabel("vdd (V)", fontsize=8)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    save(figure, axes, path)


def plot_vi_trim_code(spec, path):
    records = {corner: read_model(run_folder(spec, "model", corner) / "model.json", ("code", "code_vi"))
               for corner in CORNERS}
    figure, axes = new_figure("V_i against trim code at 27 C", MODEL)
    codes = list(range(TRIM_CODES))
    for corner, record in records.items():
        axes.plot(codes, [v * 1e3 for v in record["code_vi"]], color=COLORS[corner], linewidth=1.0,
                  marker="o", markersize=2.5, label=corner)
        chosen = record["code"]
        if not isinstance(chosen, int) or not 0 <= chosen < TRIM_CODES:
            raise DatasheetError(f"{corner}: trim code {chosen!r} is not 0 to {TRIM_CODES - 1}")
        axes.plot([chosen], [record["code_vi"][chosen] * 1e3], linestyle="none", marker="s", markersize=6,
                  markerfacecolor="none", color=COLORS[corner])
    axes.plot([], [], linestyle="none", marker="s", markersize=6, markerfacecolor="none", color="black", label="trimmed code")
    axes.axhline(500, color="black", linewidth=0.8, linestyle=":", label="500 mV target")
    axes.set_xlabel("trim code")
    axes.set_ylabel("V_i (mV)")
    axes.legend(fontsize=7)
    save(figure, axes, path)


def plot_offset_histogram(spec, path, samples):
    values = read_offset_samples(pathlib.Path(spec) / "offset", "tt", samples)
    figure, axes = new_figure(f"|V_im - V_i| before trim, {samples} mismatch samples at tt", CIRCUIT)
    bins = [k * OFFSET_BIN_MV for k in range(int(math.ceil(max(max(values), OFFSET_LIMIT_MV) / OFFSET_BIN_MV)) + 2)]
    axes.hist(values, bins=bins, color=COLORS["tt"], edgecolor="white", linewidth=0.5,
              label=f"samples (largest {max(values):.2f} mV)")
    axes.axvline(OFFSET_LIMIT_MV, color="black", linewidth=1.2, linestyle="--", label=f"limit {OFFSET_LIMIT_MV:g} mV")
    axes.set_xlabel("|V_im - V_i| (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    save(figure, axes, path)


def plot_noise(spec, path):
    figure, axes = new_figure("V_i output noise density", f"{CIRCUIT}, from .noise")
    for corner in CORNERS:
        folder = run_folder(spec, "noise", corner)
        frequency, density = read_noise(folder / "noise.txt")
        total = printed_value(folder / "run.log", "vi_uvrms")
        axes.loglog(frequency, density, color=COLORS[corner], linewidth=1.2,
                    label=f"{corner} ({total:.0f} uVrms, 1 Hz to 1 MHz)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.legend(fontsize=7)
    save(figure, axes, path)


PLOTS = {
    "vi_temperature": plot_vi_temperature,
    "psrr": plot_psrr,
    "startup": plot_startup,
    "supply_step": plot_supply_step,
    "vi_trim_code": plot_vi_trim_code,
    "offset_histogram": plot_offset_histogram,
    "noise": plot_noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from signoff sim's run folders.")
    parser.add_argument("spec", help="the spec folder of a signoff sim run, holding BENCH/CORNER/")
    parser.add_argument("--out", default="doc/datasheet", help="folder for the PNG files")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples of the offset bench at tt")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="draw these plots alone")
    arguments = parser.parse_args(argv)

    spec = pathlib.Path(arguments.spec)
    if not spec.is_dir():
        print(f"Error: no folder {spec}", file=sys.stderr)
        return 1
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # Draw every plot, then fail on any that could not be drawn
    failed = []
    for name in arguments.only or PLOTS:
        path = out / f"{name}.png"
        print(f"{name}: reading {spec}", flush=True)
        try:
            if name == "offset_histogram":
                PLOTS[name](spec, path, arguments.samples)
            else:
                PLOTS[name](spec, path)
        except DatasheetError as error:
            plt.close("all")
            # Remove an older drawing, so that a failed plot never leaves a stale one behind.
            if path.exists():
                path.unlink()
                print(f"  removed the older {path}", flush=True)
            print(f"  Error: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        print(f"Error: {len(failed)} of {len(arguments.only or PLOTS)} plots not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"all {len(arguments.only or PLOTS)} plots drawn in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
