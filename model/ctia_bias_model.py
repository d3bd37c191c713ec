#!/usr/bin/env python3
"""CTIA bias reference model"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

BOLTZMANN_EV = 8.617333262e-5
KELVIN = 273.15
NOMINAL_C = 27.0
TARGET_V = 0.5


class ModelError(ValueError):
    """The data or the equations cannot give the figure."""


def thermal_voltage(temp_c):
    return BOLTZMANN_EV * (np.asarray(temp_c, dtype=float) + KELVIN)


# Unit pnp
@dataclass
class Pnp:
    """V_BE = n V_T ln(I / Is(T)), Is(T) = Is0 (T/T0)^xti exp(Eg/k (1/T0 - 1/T))."""
    log_is0: float
    xti: float
    eg: float
    n: float

    def log_saturation(self, temp_c):
        kelvin = np.asarray(temp_c, dtype=float) + KELVIN
        nominal = NOMINAL_C + KELVIN
        return (self.log_is0 + self.xti * np.log(kelvin / nominal)
                + self.eg / BOLTZMANN_EV * (1.0 / nominal - 1.0 / kelvin))

    def vbe(self, current, temp_c, units=1.0):
        current = np.asarray(current, dtype=float)
        if np.any(current <= 0):
            raise ModelError("a pnp needs a positive emitter current")
        return self.n * thermal_voltage(temp_c) * (np.log(current / units) - self.log_saturation(temp_c))

    def current(self, vbe, temp_c, units=1.0):
        exponent = vbe / (self.n * thermal_voltage(temp_c)) + self.log_saturation(temp_c)
        return units * np.exp(np.minimum(exponent, 300.0))


def fit_pnp(temps_c, currents, vbes):
    """Least-squares fit of the unit pnp's law to V_BE at several currents and temperatures."""
    temps_c, currents, vbes = (np.asarray(x, dtype=float) for x in (temps_c, currents, vbes))
    if not (temps_c.shape == currents.shape == vbes.shape) or temps_c.size < 4:
        raise ModelError("the pnp fit needs four or more matched points")
    if np.ptp(temps_c) <= 0 or np.ptp(np.log(currents)) <= 0:
        raise ModelError("the pnp fit needs points at several currents and temperatures")

    def residual(p):
        return Pnp(*p).vbe(currents, temps_c) - vbes

    start = [math.log(1e-17), 3.0, 1.12, 1.0]
    result = optimize.least_squares(residual, start, x_scale=[1.0, 1.0, 0.1, 0.01], method="lm")
    if not result.success:
        raise ModelError(f"the pnp fit did not converge: {result.message}")
    return Pnp(*result.x), float(np.max(np.abs(result.fun)))


# Resistors
@dataclass
class Resistor:
    """R(T) = R0 (1 + tc1 dT + tc2 dT^2), dT from 27 C."""
    r0: float
    tc1: float
    tc2: float

    def at(self, temp_c):
        delta = np.asarray(temp_c, dtype=float) - NOMINAL_C
        return self.r0 * (1.0 + self.tc1 * delta + self.tc2 * delta ** 2)


def fit_resistor(temps_c, ohms):
    temps_c, ohms = np.asarray(temps_c, dtype=float), np.asarray(ohms, dtype=float)
    if temps_c.shape != ohms.shape or temps_c.size < 3 or np.ptp(temps_c) <= 0:
        raise ModelError("a resistor fit needs three or more temperatures")
    if np.any(ohms <= 0) or not np.all(np.isfinite(ohms)):
        raise ModelError("a resistor fit needs positive, finite values")
    c2, c1, c0 = np.polyfit(temps_c - NOMINAL_C, ohms, 2)
    return Resistor(c0, c1 / c0, c2 / c0)


# Banba core
@dataclass
class Core:
    """Q1 with R2 across it on side a, R1 into N units on side b, taps at fractions ka and kb.
    The mirror feeds side b with b_ratio times the current of side a."""
    pnp: Pnp
    r2a: Resistor
    r2b: Resistor
    r1: Resistor
    units: float
    ka: float
    kb: float
    b_ratio: callable = field(default=lambda temp_c: 1.0)

    def va(self, current, temp_c):
        """Node a: I = V/R2 + Iq1(V)."""
        r2 = self.r2a.at(temp_c)
        upper = current * r2
        return optimize.brentq(lambda v: v / r2 + self.pnp.current(v, temp_c) - current,
                               0.0, upper, xtol=1e-12)

    def vb(self, current, temp_c):
        """Node b: I = V/R2 + Iq2 and V = Iq2 R1 + V_BE(Iq2 / N)."""
        r2 = self.r2b.at(temp_c)
        r1 = self.r1.at(temp_c)

        def mismatch(iq2):
            return (current - iq2) * r2 - (iq2 * r1 + self.pnp.vbe(iq2, temp_c, self.units))

        low = current * 1e-12
        high = current * (1 - 1e-9)
        if mismatch(low) <= 0:
            return current * r2
        iq2 = optimize.brentq(mismatch, low, high, xtol=current * 1e-14)
        return (current - iq2) * r2

    def balance(self, current, temp_c, offset):
        """Op-amp input difference less its offset: kb V_b - ka V_a - Vos."""
        side_b = current * self.b_ratio(temp_c)
        return self.kb * self.vb(side_b, temp_c) - self.ka * self.va(current, temp_c) - offset

    def branch_current(self, temp_c, offset=0.0, guess=None):
        """The working root of the balance: the largest current at which it changes sign.
        A guess near the working point skips the search for it."""
        if guess is not None:
            low, high = 0.9 * guess, 1.1 * guess
            if np.sign(self.balance(low, temp_c, offset)) != np.sign(self.balance(high, temp_c, offset)):
                return optimize.brentq(self.balance, low, high, args=(temp_c, offset), xtol=1e-16, rtol=1e-13)
        grid = np.logspace(-7.5, -4.5, 241)
        values = np.array([self.balance(i, temp_c, offset) for i in grid])
        crossings = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
        if crossings.size == 0:
            raise ModelError(f"the core has no working point at {temp_c:g} C")
        index = crossings[-1]
        return optimize.brentq(self.balance, grid[index], grid[index + 1], args=(temp_c, offset),
                               xtol=1e-16, rtol=1e-13)


# Tap string
@dataclass
class TapString:
    """V(t_k) = I (R_bottom + k R_segment)."""
    bottom: Resistor
    segment: Resistor
    taps: int = 32

    def resistance(self, code, temp_c):
        if not 0 <= code < self.taps:
            raise ModelError(f"code {code} lies outside 0 to {self.taps - 1}")
        return self.bottom.at(temp_c) + code * self.segment.at(temp_c)


# Whole reference
@dataclass
class Reference:
    """Core, mirror, tap string and the two buffers, with offsets as functions of temperature."""
    core: Core
    string: TapString
    opamp_offset: callable
    buffer_offset_vi: callable
    buffer_offset_vim: callable
    mirror_ratio: callable = field(default=lambda temp_c: 1.0)

    def tap_current(self, temp_c):
        return self.mirror_ratio(temp_c) * self.core.branch_current(temp_c, self.opamp_offset(temp_c))

    def vtap(self, code, temp_c):
        return self.tap_current(temp_c) * self.string.resistance(code, temp_c)

    def outputs(self, code, temp_c):
        """V_i and V_im at one code and temperature."""
        tap = self.vtap(code, temp_c)
        return tap + self.buffer_offset_vi(temp_c), tap + self.buffer_offset_vim(temp_c)

    def sweep(self, code, temps_c):
        pairs = np.array([self.outputs(code, t) for t in temps_c])
        return pairs[:, 0], pairs[:, 1]

    def trim(self):
        """The code whose V_i at 27 C lies nearest 0.5 V."""
        current = self.tap_current(NOMINAL_C)
        bottom = self.string.bottom.at(NOMINAL_C)
        segment = self.string.segment.at(NOMINAL_C)
        offset = self.buffer_offset_vi(NOMINAL_C)
        ideal = ((TARGET_V - offset) / current - bottom) / segment
        return int(min(max(round(ideal), 0), self.string.taps - 1))


# Noise
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def divider_noise(r_source, source_psd, r_top, r_bottom, temp_c):
    """Noise density squared at a divider's tap: a source branch (its own noise in series) from
    ground to the top, r_top from the top to the tap and r_bottom from the tap to ground."""
    thermal = 4 * BOLTZMANN * (temp_c + KELVIN)
    total = r_source + r_top + r_bottom
    return ((source_psd + thermal * r_top) * (r_bottom / total) ** 2
            + thermal * r_bottom * ((r_source + r_top) / total) ** 2)


def core_input_noise(core, current, temp_c):
    """White noise density squared at the op-amp's inputs from the R2 dividers, R1 and the pnp
    shot noise, both inputs together."""
    thermal = 4 * BOLTZMANN * (temp_c + KELVIN)
    vt = core.pnp.n * float(thermal_voltage(temp_c))
    va = core.va(current, temp_c)
    iq1 = current - va / core.r2a.at(temp_c)
    side_b = current * core.b_ratio(temp_c)
    iq2 = side_b - core.vb(side_b, temp_c) / core.r2b.at(temp_c)
    r2a, r2b, r1 = core.r2a.at(temp_c), core.r2b.at(temp_c), core.r1.at(temp_c)
    side_a = divider_noise(vt / iq1, 2 * CHARGE * iq1 * (vt / iq1) ** 2,
                           (1 - core.ka) * r2a, core.ka * r2a, temp_c)
    side_b = divider_noise(r1 + vt / iq2, thermal * r1 + 2 * CHARGE * iq2 * (vt / iq2) ** 2,
                           (1 - core.kb) * r2b, core.kb * r2b, temp_c)
    return side_a + side_b


def flicker_noise(frequencies, coefficient):
    """Noise density squared of a 1/f source with the given density squared at 1 Hz."""
    return coefficient / np.asarray(frequencies, dtype=float)


def lowpass_power(frequencies, corner_hz):
    """Power gain of a first-order low-pass."""
    if corner_hz <= 0:
        raise ModelError("a low-pass needs a positive corner")
    return 1 / (1 + (np.asarray(frequencies, dtype=float) / corner_hz) ** 2)


def filter_noise(frequencies, corner_hz, resistance, temp_c):
    """Noise density squared at the output of a first-order RC low-pass, from its resistor."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance * lowpass_power(frequencies, corner_hz)


def integrate_noise(frequencies, density):
    """RMS of a density in V/rtHz over the given frequencies, trapezoidal in power."""
    frequencies, density = np.asarray(frequencies, dtype=float), np.asarray(density, dtype=float)
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise ModelError("noise integration needs rising frequencies")
    return float(math.sqrt(np.trapezoid(density ** 2, frequencies)))


def interpolator(temps_c, values):
    """A function of temperature through the given points, linear between them."""
    temps_c, values = np.asarray(temps_c, dtype=float), np.asarray(values, dtype=float)
    if temps_c.size < 2 or np.any(np.diff(temps_c) <= 0):
        raise ModelError("an interpolation needs rising temperatures")

    def at(temp_c):
        if not temps_c[0] - 1e-9 <= temp_c <= temps_c[-1] + 1e-9:
            raise ModelError(f"{temp_c:g} C lies outside the fitted range")
        return float(np.interp(temp_c, temps_c, values))

    return at


# Model from its saved parameters
def reference_from(parameters):
    """The reference built from a model bench's model.json."""
    try:
        temps = parameters["temps"]
        core = Core(Pnp(**parameters["pnp"]), Resistor(**parameters["r2a"]), Resistor(**parameters["r2b"]),
                    Resistor(**parameters["r1"]), parameters["units"], parameters["ka"], parameters["kb"],
                    interpolator(temps, parameters["b_ratio"]))
        string = TapString(Resistor(**parameters["bottom"]), Resistor(**parameters["segment"]))
        buffer = interpolator(temps, parameters["buffer_offset"])
        return Reference(core, string, interpolator(temps, parameters["opamp_offset"]), buffer, buffer,
                         interpolator(temps, parameters["top_ratio"]))
    except (KeyError, TypeError) as error:
        raise ModelError(f"the model's parameters lack {error}") from None
