#!/usr/bin/env python3
"""Bench measurements"""

import cmath
import math
import os
import pathlib
import sys


class MeasureError(ValueError):
    """The data cannot give the figure."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"no data file {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def read_columns(path, names):
    """The named columns of a wrdata file, in the order asked, each as a list."""
    table = read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"{path} lacks the column {', '.join(missing)} (has {', '.join(table)})")
    return [table[name] for name in names]


def box_tempco_ppm(temperatures, values, nominal_temperature=27.0):
    """Box-method temperature coefficient: the spread of the output over the span, against its nominal value."""
    if len(temperatures) != len(values) or len(values) < 3:
        raise MeasureError("a tempco needs three or more matched points")
    span = max(temperatures) - min(temperatures)
    if span <= 0:
        raise MeasureError("the temperatures span nothing")
    nominal = min(zip(temperatures, values), key=lambda pair: abs(pair[0] - nominal_temperature))[1]
    if nominal == 0:
        raise MeasureError("the nominal value is zero")
    return (max(values) - min(values)) / (abs(nominal) * span) * 1e6


def interpolate_log(frequencies, values, at):
    """Linear interpolation of values over log frequency."""
    if len(frequencies) != len(values) or len(values) < 2:
        raise MeasureError("interpolation needs two or more matched points")
    pairs = sorted(zip(frequencies, values))
    if not pairs[0][0] <= at <= pairs[-1][0] or pairs[0][0] <= 0:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    for (f0, v0), (f1, v1) in zip(pairs, pairs[1:]):
        if f0 <= at <= f1:
            if f1 == f0:
                return v0
            share = (math.log(at) - math.log(f0)) / (math.log(f1) - math.log(f0))
            return v0 + share * (v1 - v0)
    raise MeasureError(f"{at:g} Hz not found")


def rejection_db(frequencies, output_magnitudes, supply_magnitudes, at):
    """Supply rejection in dB at one frequency: the supply ripple over the output ripple."""
    ratios = []
    for output, supply in zip(output_magnitudes, supply_magnitudes):
        if supply <= 0 or output < 0:
            raise MeasureError("the supply ripple must be positive")
        ratios.append(-20 * math.log10(max(output, 1e-30) / supply))
    return interpolate_log(frequencies, ratios, at)


def band_minimum_db(frequencies, output_magnitudes, supply_magnitudes, low=1.0, high=1e6):
    """(lowest supply rejection in dB, its frequency) over the sweep points from low to high.

    The sweep must reach both ends of the band, so that a short sweep cannot hide a dip.
    """
    if not len(frequencies) == len(output_magnitudes) == len(supply_magnitudes) or not frequencies:
        raise MeasureError("the band minimum needs matched frequency, output and supply columns")
    if min(frequencies) > low or max(frequencies) < high:
        raise MeasureError(f"the sweep from {min(frequencies):g} to {max(frequencies):g} Hz does not cover {low:g} to {high:g} Hz")
    worst = None
    for frequency, output, supply in zip(frequencies, output_magnitudes, supply_magnitudes):
        if not low <= frequency <= high:
            continue
        if supply <= 0 or output <= 0:
            raise MeasureError(f"a magnitude at {frequency:g} Hz is not positive")
        rejection = 20 * math.log10(supply / output)
        if worst is None or rejection < worst[0]:
            worst = (rejection, frequency)
    return worst


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from the two runs of a Tian probe.

    Each run gives (v, i) as complex numbers at one frequency: v is the voltage of the probe's loop-input
    node and i the current through the probe's voltage source, first with the voltage source driven,
    then with the current source driven.
    """
    v1, i1 = voltage_run
    v2, i2 = current_run
    denominator = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if denominator == 0 or denominator == 1:
        raise MeasureError("the probe runs give no loop gain")
    return -1 / (1 - 1 / denominator)


def phase_margin(frequencies, gains):
    """(phase margin in degrees, crossover in Hz) at the first unity crossing.

    The gain is written so that a negative-feedback loop starts near 0 degrees at low frequency.
    """
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise MeasureError("a phase margin needs two or more matched points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    phases, last = [], None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if last is not None:
            phase -= 360 * round((phase - last) / 360)
        phases.append(phase)
        last = phase
    # A dominant pole below the first frequency can leave the first phase as low as -90 degrees,
    # while a loop of the wrong sign starts near 180 degrees.
    if abs(phases[0]) >= 90:
        raise MeasureError(f"the loop gain starts at {phases[0]:.0f} degrees, not between -90 and 90: a wrong sign or a positive-feedback loop")
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    for index in range(1, len(gains)):
        if magnitudes[index] <= 1 < magnitudes[index - 1]:
            f0, f1 = frequencies[index - 1], frequencies[index]
            m0, m1 = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            share = m0 / (m0 - m1)
            crossover = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180 + phase, crossover
    raise MeasureError("the loop gain never falls through one")


def settling_error_pct(reference, values):
    """Largest distance of the values from the reference, in percent of it."""
    if not values:
        raise MeasureError("no values to compare")
    if reference == 0 or not math.isfinite(reference):
        raise MeasureError("the reference is zero or not finite")
    return max(abs(value - reference) for value in values) / abs(reference) * 100


def tian_from_files(voltage_path, current_path):
    """(frequencies, loop gains) from the wrdata files of the two probe runs.

    Each file holds frequency, then the real and imaginary parts of the loop-input voltage and of the
    probe source's current.
    """
    runs = []
    for path in (voltage_path, current_path):
        table = read_table(path)
        columns = list(table.values())
        if len(columns) != 5:
            raise MeasureError(f"{path} needs 5 columns, not {len(columns)}")
        runs.append(columns)
    if runs[0][0] != runs[1][0]:
        raise MeasureError("the two probe runs have different frequencies")
    gains = [tian_loop_gain((complex(runs[0][1][k], runs[0][2][k]), complex(runs[0][3][k], runs[0][4][k])),
                            (complex(runs[1][1][k], runs[1][2][k]), complex(runs[1][3][k], runs[1][4][k])))
             for k in range(len(runs[0][0]))]
    return runs[0][0], gains


def step_excursion(times, supply, values, threshold=1e-3):
    """(settled value, largest distance from it) of a transient with supply steps.

    The settled value is the last sample before the supply first leaves its starting level by more
    than the threshold, and the distance is taken over every sample from then on.
    """
    if not len(times) == len(supply) == len(values) or len(values) < 2:
        raise MeasureError("a step needs matched time, supply and output columns")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("times must not fall")
    start = next((index for index, level in enumerate(supply) if abs(level - supply[0]) > threshold), None)
    if start is None:
        raise MeasureError("the supply never steps")
    if start == 0 or start == 1:
        raise MeasureError("the supply steps before the output has a settled sample")
    settled = values[start - 1]
    return settled, max(abs(value - settled) for value in values[start - 1:])


def printed_values(path):
    """{name: [values in order]} of the 'name = number' lines in a simulator log."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        name, equals, rest = line.partition("=")
        words = rest.split()
        if not equals or len(name.split()) != 1 or not words:
            continue
        try:
            value = float(words[0])
        except ValueError:
            continue
        found.setdefault(name.strip().lower(), []).append(value)
    return found


def forced_error_pct(reference, values):
    """settling_error_pct against a forced working point. A bench that found no working point prints
    a reference of 0, which counts as a full miss."""
    return settling_error_pct(reference, values) if reference != 0 else 100.0


def startup_errors(values, output):
    """Error in percent of each ramp of one output, against that ramp's forced working point."""
    references = values.get(f"{output}_ref_v", [])
    early, late = values.get(f"{output}_60_v", []), values.get(f"{output}_300_v", [])
    if not references or not len(references) == len(early) == len(late):
        raise MeasureError(f"{output}: {len(references)} references, {len(early)} values at 60 us and {len(late)} at 300 us")
    return [forced_error_pct(reference, pair) for reference, pair in zip(references, zip(early, late))]


def restart_error_pct(values):
    """Error in percent of V_i after the forced restart, the larger of its early and late distances."""
    reference = values.get("vi_restart_ref_v", [])
    early, late = values.get("vi_restart_early_v", []), values.get("vi_restart_late_v", [])
    if not len(reference) == len(early) == len(late) == 1:
        raise MeasureError(f"restart: {len(reference)} references, {len(early)} early and {len(late)} late values, not one each")
    return forced_error_pct(reference[0], [early[0], late[0]])


class NeverSettles(MeasureError):
    pass


def settling_time(times, values, reference, fraction):
    """First time after which every value stays within the fraction of the reference."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a settling time needs two or more matched points")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("times must rise")
    if reference == 0 or not math.isfinite(reference) or fraction <= 0:
        raise MeasureError("the reference is zero or not finite, or the band is empty")
    band = abs(reference) * fraction
    outside = [k for k, value in enumerate(values) if abs(value - reference) > band]
    if not outside:
        return times[0]
    last = outside[-1]
    if last == len(values) - 1:
        raise NeverSettles("the values never settle inside the band")
    # interpolate the crossing into the band after the last point outside it
    t0, t1 = times[last], times[last + 1]
    e0, e1 = abs(values[last] - reference), abs(values[last + 1] - reference)
    share = (e0 - band) / (e0 - e1) if e0 != e1 else 0.0
    return t0 + share * (t1 - t0)


def turn_on_time(times, supply, values, reference, until, fraction=1e-3):
    """Time from the end of the supply ramp until the values stay within the fraction of the reference.

    The ramp ends where the supply first reaches 99.9% of its value at the last point before until.
    Only points before until count. None if the values are still outside the band there.
    """
    if not len(times) == len(supply) == len(values):
        raise MeasureError(f"turn-on: {len(times)} times, {len(supply)} supply and {len(values)} values")
    window = [k for k, time in enumerate(times) if time < until]
    if len(window) < 2:
        raise MeasureError("turn-on: fewer than two points before the end of the window")
    final = supply[window[-1]]
    if final <= 0:
        raise MeasureError("turn-on: the supply is not positive at the end of the window")
    ramp_end = next(times[k] for k in window if supply[k] >= 0.999 * final)
    try:
        settled = settling_time([times[k] for k in window], [values[k] for k in window], reference, fraction)
    except NeverSettles:
        return None
    return max(0.0, settled - ramp_end)


def clock_pulses(times, values, supplies, fraction=0.1):
    """(number of pulses, smallest pulse peak over the supply) of a logic signal.

    A pulse is a run of points above the given fraction of the supply, so a runt that never
    reaches the logic threshold still counts.
    """
    if not len(times) == len(values) == len(supplies) or len(times) < 2:
        raise MeasureError("pulses need two or more matched points")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("times must rise")
    if min(supplies) <= 0:
        raise MeasureError("the supply must be positive")
    peaks, peak = [], None
    for value, supply in zip(values, supplies):
        level = value / supply
        if level > fraction:
            peak = level if peak is None else max(peak, level)
        elif peak is not None:
            peaks.append(peak)
            peak = None
    if peak is not None:
        raise MeasureError("the signal ends inside a pulse")
    return len(peaks), min(peaks, default=0.0)


def ramp_errors(values):
    """(ramp in ms, skew in sigma, error in percent) of each slow-ramp case, against its own forced working point."""
    names = ("ramp_ms", "skew_sigma", "ramp_ref_v", "ramp_end_v")
    columns = [values.get(name, []) for name in names]
    if not columns[0] or len({len(column) for column in columns}) != 1:
        raise MeasureError("ramp: " + ", ".join(f"{len(column)} {name}" for name, column in zip(names, columns)))
    return [(ms, skew, forced_error_pct(reference, [end])) for ms, skew, reference, end in zip(*columns)]


def ramp_label(ms):
    """A ramp's length for a figure's name: 10ms, 1ms, or 10us below a millisecond."""
    if ms <= 0:
        raise MeasureError(f"ramp: a ramp of {ms:g} ms")
    return f"{ms:g}ms" if ms >= 1 else f"{ms * 1000:.4g}us"


def ready_edges(times, supply, ready, floor=0.5):
    """(number of edges, time of the first rise) of ready, which starts low.

    Ready is read against the supply while the supply is above floor volts. It is high above 70% of
    the supply and low below 30%, and an edge is a change between the two.
    """
    if not len(times) == len(supply) == len(ready) or len(times) < 2:
        raise MeasureError(f"ready: {len(times)} times, {len(supply)} supply and {len(ready)} ready values")
    if max(supply) < floor:
        raise MeasureError(f"ready: the supply never reaches {floor} V")
    high, edges, first_rise = False, 0, None
    for time, level, value in zip(times, supply, ready):
        if level < floor:
            continue
        if not high and value > 0.7 * level:
            high, edges = True, edges + 1
            if first_rise is None:
                first_rise = time
        elif high and value < 0.3 * level:
            high, edges = False, edges + 1
    return edges, first_rise


def main(argv):
    """Print 'name = value' lines for a bench's post script; files are read from $SIGNOFF_DIR."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if argv[:1] == ["tempco"] and len(argv) == 3:
        columns = list(read_table(folder / argv[1]).values())
        if len(columns) != 2:
            raise MeasureError(f"{argv[1]} needs temperature and one voltage")
        print(f"{argv[2]} = {box_tempco_ppm(columns[0], columns[1]):.6g}")
    elif argv[:1] == ["loop"] and len(argv) == 4:
        margin, crossover = phase_margin(*tian_from_files(folder / argv[1], folder / argv[2]))
        print(f"{argv[3]}_pm_deg = {margin:.6g}")
        print(f"{argv[3]}_crossover_hz = {crossover:.6g}")
    elif argv[:1] == ["psrr"] and len(argv) == 2:
        frequency, vi, supply, vtap = read_columns(folder / argv[1], ["frequency", "mag(v(vi))", "mag(v(vdd))", "mag(v(xdut.vtap))"])
        print(f"dc_db = {rejection_db(frequency, vi, supply, at=frequency[0]):.6g}")
        for name, at in (("at_1khz_db", 1e3), ("at_10khz_db", 1e4), ("at_1mhz_db", 1e6)):
            print(f"{name} = {rejection_db(frequency, vi, supply, at=at):.6g}")
        for prefix, output in (("", vi), ("vtap_", vtap)):
            worst, where = band_minimum_db(frequency, output, supply)
            print(f"{prefix}band_min_db = {worst:.6g}")
            print(f"{prefix}band_min_hz = {where:.6g}")
    elif argv[:1] == ["supply_step"] and len(argv) == 3:
        for path, edge in ((argv[1], "10us"), (argv[2], "1us")):
            time, vi, vim, supply, core = read_columns(folder / path, ["time", "v(vi)", "v(vim)", "v(vdd)", "v(xdut.xbg.xloop.a)"])
            if edge == "10us":
                print(f"core_a_v = {step_excursion(time, supply, core)[0]:.6g}")
            for name, output in (("vi", vi), ("vim", vim)):
                settled, excursion = step_excursion(time, supply, output)
                if settled <= 0:
                    raise MeasureError(f"{path}: {name} settles at {settled:g} V before the first step")
                if edge == "10us":
                    print(f"{name}_settled_v = {settled:.6g}")
                    print(f"{name}_step_pct = {excursion / settled * 100:.6g}")
                else:
                    print(f"{name}_step_1us_mv = {excursion * 1e3:.6g}")
    elif argv[:1] == ["startup"] and len(argv) == 2:
        values = printed_values(folder / argv[1])
        for output in ("vi", "vim"):
            for error in startup_errors(values, output):
                print(f"{output}_error_pct = {error:.6g}")
        print(f"restart_error_pct = {restart_error_pct(values):.6g}")
        times, supply, ready, vi = read_columns(folder / "startup.txt", ["time", "v(vdd)", "v(xdut.ready)", "v(vi)"])
        edges, first_rise = ready_edges(times, supply, ready)
        if first_rise is not None:
            print(f"ready_rise_us = {first_rise * 1e6:.6g}")
        print(f"ready_edges = {edges}")
        # turn-on of the unskewed die, the first run, before the restart stimulus
        restart = values.get("restart_start_us", [])
        if len(restart) != 1 or not values.get("vi_ref_v"):
            raise MeasureError(f"turn-on: {len(restart)} restart_start_us values and no vi_ref_v, not one of each")
        reference = values["vi_ref_v"][0]
        turn_on = turn_on_time(times, supply, vi, reference, restart[0] * 1e-6) if reference != 0 else None
        print(f"turn_on_settled = {0 if turn_on is None else 1}")
        if turn_on is not None:
            print(f"turn_on_us = {turn_on * 1e6:.6g}")
    elif argv[:1] == ["ramp"] and len(argv) == 2:
        cases = ramp_errors(printed_values(folder / argv[1]))
        print(f"ramp_error_pct = {max(error for _, _, error in cases):.6g}")
        for ms in sorted({ms for ms, _, _ in cases}):
            nominal = [error for case_ms, skew, error in cases if case_ms == ms and skew == 0]
            if len(nominal) != 1:
                raise MeasureError(f"ramp: {len(nominal)} unskewed dies on the {ms:g} ms ramp, not one")
            print(f"nominal_{ramp_label(ms)}_error_pct = {nominal[0]:.6g}")
        for ms, skew, _ in cases:
            times, supply, ready = read_columns(folder / f"ramp_{ms:g}ms_skew_{skew:g}.txt", ["time", "v(vdd)", "v(ready)"])
            print(f"ready_edges = {ready_edges(times, supply, ready)[0]}")
    elif argv[:1] == ["pulses"] and len(argv) == 3:
        count, smallest = clock_pulses(*read_columns(folder / argv[1], ["time", argv[2], "v(vdd)"]))
        print(f"clock_pulses = {count}")
        print(f"clock_pulse_min_peak = {smallest:.4g}")
    else:
        raise MeasureError("usage: measure.py tempco FILE NAME | loop VOLTAGE_RUN CURRENT_RUN PREFIX | psrr FILE | startup LOG"
                           " | ramp LOG | pulses FILE SIGNAL | supply_step RUN_10US RUN_1US")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"Error: {error}")
