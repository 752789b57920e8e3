"""The integrator's delivered charge per packet against the core's DC ratio."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import BarycentricInterpolator


def interpolate(temperature_c, points, values):
    """Through every simulated temperature: Lagrange polynomial of the points (a quadratic
    for three), so a transfer that falls short in the cold alone keeps its curvature."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.size == 0 or np.unique(points).size != points.size:
        raise ValueError("charge errors need distinct simulated temperatures")
    return BarycentricInterpolator(points, values)(np.asarray(temperature_c, dtype=float))


@dataclass
class ChargeError:
    """Delivered ratio less the core's DC ratio, for CHOP = 0 and CHOP = 1."""
    temperatures: tuple                  # simulated at 1.8 V
    errors: tuple                        # (e0, e1) for each temperature
    supply_temperature: float = None
    supply_errors: dict = None           # vdd -> (e0, e1) at supply_temperature

    def __call__(self, temperature_c, vdd=1.8):
        errors = np.asarray(self.errors, dtype=float)
        result = [interpolate(temperature_c, self.temperatures, errors[:, state]) for state in (0, 1)]
        if vdd != 1.8:
            if not self.supply_errors or vdd not in self.supply_errors:
                raise KeyError(f"no charge run at {vdd} V")
            base = [interpolate(self.supply_temperature, self.temperatures, errors[:, state]) for state in (0, 1)]
            result = [result[state] + self.supply_errors[vdd][state] - base[state] for state in (0, 1)]
        return tuple(result)


def build_charge(runs, nominal_vdd=1.8):
    """From simulate.ChargeRun results: every run at 1.8 V over temperature, and runs at
    other supplies at one temperature."""
    nominal = sorted((run for run in runs if run.point.vdd == nominal_vdd), key=lambda run: run.point.temperature_c)
    others = [run for run in runs if run.point.vdd != nominal_vdd]
    if len(nominal) < 2:
        raise ValueError("charge errors need runs at two temperatures at least")
    temperatures = tuple(run.point.temperature_c for run in nominal)
    errors = tuple(run.error for run in nominal)
    supply_temperature = None
    supply_errors = {}
    if others:
        supply_temperature = others[0].point.temperature_c
        if any(run.point.temperature_c != supply_temperature for run in others):
            raise ValueError("supply runs must share one temperature")
        supply_errors = {run.point.vdd: run.error for run in others}
    return ChargeError(temperatures, errors, supply_temperature, supply_errors)
