"""Code noise of a conversion, an estimate from the spectra of ngspice's .noise."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

from .core import BOLTZMANN, KELVIN


def integrate(frequency, density):
    """Area under a one-sided PSD on the .noise grid (trapezoids in f)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a noise spectrum needs rising frequencies and finite, non-negative densities")
    return float(trapezoid(density, frequency))


def chop_weight(frequency, cycles, period):
    """|(1/N) sum_k s_k exp(j 2 pi f k T)|^2 with s_k = +1 for the first N/2 samples and -1
    for the rest: 4 sin^4(pi f T N/2) / (N^2 sin^2(pi f T))."""
    phase = np.pi * np.asarray(frequency, dtype=float) * period
    half = np.sin(phase * cycles / 2)
    with np.errstate(divide="ignore", invalid="ignore"):
        weight = 4 * half ** 4 / (cycles ** 2 * np.sin(phase) ** 2)
    return np.where(np.sin(phase) == 0, 0.0, weight)


def box_weight(frequency, cycles, period):
    """|(1/N) sum_k exp(j 2 pi f k T)|^2 = sin^2(pi f T N) / (N^2 sin^2(pi f T))"""
    phase = np.pi * np.asarray(frequency, dtype=float) * period
    with np.errstate(divide="ignore", invalid="ignore"):
        weight = np.sin(phase * cycles) ** 2 / (cycles ** 2 * np.sin(phase) ** 2)
    return np.where(np.abs(np.sin(phase)) < 1e-15, 1.0, weight)


def share(frequency, part, whole):
    """Fraction of the integrated noise `whole` that `part` makes, both PSDs on one grid."""
    total = integrate(frequency, whole)
    if total <= 0:
        raise ValueError("a noise share needs a spectrum with some noise in it")
    return integrate(frequency, part) / total


def sampled_variance(frequency, density, weight, cycles, period):
    """Variance of the weighted mean of N samples of a process with the one-sided PSD given
    on the .noise grid. Below half the clock the weight is applied on a grid fine enough for
    its ripple, with the PSD interpolated in log-log. Above it the weight averages to 1/N."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    half_clock = 0.5 / period
    below = frequency <= half_clock
    if np.count_nonzero(below) < 2:
        raise ValueError("the spectrum must reach below half the clock")
    ripple = 1 / (cycles * period)
    grid = np.unique(np.concatenate([
        np.geomspace(frequency[0], min(ripple, half_clock), 200),
        np.arange(ripple, half_clock, ripple / 16)]))
    grid = grid[(grid >= frequency[0]) & (grid <= half_clock)]
    fine = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    slow = integrate(grid, fine * weight(grid, cycles, period))
    top = frequency >= frequency[below][-1]
    fast = integrate(frequency[top], density[top]) / cycles if np.count_nonzero(top) >= 2 else 0.0
    return slow + fast


def ktc_variance(capacitance, temperature_c):
    """Charge variance of one packet: kT/C charge sampled on the plate in PH1 and again at
    the transfer, 2 k T C."""
    return 2 * BOLTZMANN * (temperature_c + KELVIN) * capacitance


@dataclass
class NoiseBudget:
    emitter: float             # each a variance of mu of one N-cycle code
    ktc: float
    ota_white: float
    ota_flicker: float
    resistor_check: float      # res_high_po's .noise against 4kTR

    @property
    def total(self):
        return self.emitter + self.ktc + self.ota_white + self.ota_flicker


def code_noise(cycles, period, temperature_c, mu, reference, unit_capacitance, plate_capacitance,
               vea_spectrum, dvbe_spectrum, ota_spectrum, resistor_check, alpha=12):
    """Variance of mu of an N-cycle code, each term from a (frequency, PSD) pair.

    reference is S = VBE + alpha dVBE. A one samples VEA on Cu, a zero delivers dVBE on
    alpha Cu, and each branch is weighted by its share of the packets. That is exact for
    noise that is white from packet to packet and overstates slow noise by 1/mu. The OTA's
    spectrum is that of its own devices at SUM in the integrating phase (PH2, the 13 plate
    units on SUM, Cint to OUT), since a packet's charge is fixed by SUM when PH2 ends. VCM's
    noise is left out of it, since the plate samples VCM in PH1 and SUM follows VCM in PH2.
    The OTA's noise enters every packet through the whole right plate, with the sign of CHOP.

    Every term is an estimate from .noise of a circuit held in one phase, because ngspice
    has no periodic noise analysis. The sampled spectra are taken as stationary."""
    emitter = (mu * sampled_variance(*vea_spectrum, box_weight, cycles, period)
               + (1 - mu) * alpha ** 2 * sampled_variance(*dvbe_spectrum, box_weight, cycles, period)) / reference ** 2

    ktc = ktc_variance(plate_capacitance, temperature_c) / (unit_capacitance * reference) ** 2 / cycles

    plate_units = plate_capacitance / unit_capacitance
    frequency, density = ota_spectrum
    white_level = float(np.median(density[(frequency > 1e5) & (frequency < 0.5 / period)])) \
        if np.any((frequency > 1e5) & (frequency < 0.5 / period)) else float(density[-1])
    ota_total = sampled_variance(frequency, density, chop_weight, cycles, period)
    ota_white = min(integrate(frequency, np.minimum(density, white_level)) / cycles, ota_total)
    scale = (plate_units / reference) ** 2
    return NoiseBudget(emitter, ktc, ota_white * scale, (ota_total - ota_white) * scale, resistor_check)
