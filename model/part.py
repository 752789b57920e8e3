"""One part: its core, its integrator's charge error and its loop, built from block simulations."""

from dataclasses import dataclass, field

import numpy as np

from . import simulate
from .charge import ChargeError, build_charge
from .core import Core, build_core
from .loop import conversion
from .simulate import Point, SimulationError

DC_TEMPERATURES = (0.0, 35.0, 70.0)
CHARGE_TEMPERATURES = (0.0, 35.0, 70.0)
SAMPLE_TEMPERATURES = (0.0, 70.0)       # charge runs and further words at a mismatch sample
SUPPLIES = (1.62, 1.98)
SUPPLY_TEMPERATURE = 35.0
NOMINAL_VDD = 1.8


@dataclass
class Part:
    core: Core
    charge: ChargeError
    capacitors: list
    ops: list = field(default_factory=list)
    temperatures: tuple = DC_TEMPERATURES

    @property
    def unit_capacitance(self):
        return self.capacitors[0]

    @property
    def plate_capacitance(self):
        return float(sum(self.capacitors))

    def ratio(self, temperature_c, word=32, vdd=NOMINAL_VDD):
        """The core's DC ratio alpha dVBE / (VBE + alpha dVBE)."""
        return self.core.ratio(temperature_c, word, vdd)

    def mu_chop(self, temperature_c, word=32, vdd=NOMINAL_VDD):
        error = self.charge(temperature_c, vdd)
        base = self.ratio(temperature_c, word, vdd)
        return base + error[0], base + error[1]

    def mu_eff(self, temperature_c, word=32, vdd=NOMINAL_VDD):
        """Delivered ratio of a conversion: the mean of the two chop states."""
        first, second = self.mu_chop(temperature_c, word, vdd)
        return (first + second) / 2

    def code(self, temperature_c, cycles, word=32, vdd=NOMINAL_VDD):
        first, second = self.mu_chop(np.atleast_1d(np.asarray(temperature_c, dtype=float)), word, vdd)
        codes = conversion(first, second, cycles)
        return int(codes[0]) if np.ndim(temperature_c) == 0 else codes

    def words(self):
        return sorted(self.core.log_rho)


def build_part(folder, header, netlist, dc_temperatures=DC_TEMPERATURES,
               charge_temperatures=CHARGE_TEMPERATURES, supplies=SUPPLIES,
               supply_temperature=SUPPLY_TEMPERATURE):
    """Simulates the loop's blocks of one part and fits its model. dc_temperatures (three at
    least) set the core's fit and charge_temperatures the charge error's interpolation;
    the supplies are simulated at word 32 at the outer DC temperatures and in one charge
    run each at supply_temperature."""
    if len(set(dc_temperatures)) < 3:
        raise ValueError("the core's fit needs three DC temperatures")
    outer = (min(dc_temperatures), max(dc_temperatures))
    op_points = [Point(t) for t in dc_temperatures]
    op_points += [Point(t, vdd) for vdd in supplies for t in outer]
    charge_points = [Point(t) for t in charge_temperatures]
    charge_points += [Point(supply_temperature, vdd) for vdd in supplies]
    results = simulate.simulate_blocks(folder, header, netlist, op_points, charge_points)
    ops = list(results.ops.values())
    return Part(build_core(ops), build_charge(list(results.charge.values())),
                results.values["capacitors"], ops, tuple(dc_temperatures))


def add_words(part, folder, header, netlist, words, noise_point=None, temperatures=None):
    """Simulates further words of the same part at 1.8 V, at the part's temperatures or the
    ones given (two at least), and the noise runs, then refits its core. The part's circuit
    text is unchanged, so the kit draws the same mismatch; word 32 at the middle temperature
    is read again to prove it."""
    check = Point(sorted(part.temperatures)[len(part.temperatures) // 2])
    points = [check] + [Point(t, NOMINAL_VDD, word) for word in sorted(set(words)) if word != 32
                        for t in (temperatures or part.temperatures)]
    results = simulate.simulate_words(folder, header, netlist, points, noise_point)
    before = next(op for op in part.ops if op.point == check)
    again = results.ops[check]
    if abs(again.vea - before.vea) > 2e-6 or abs(again.dvbe - before.dvbe) > 2e-7:
        raise SimulationError(f"the second run is another part: VEA {before.vea:.7f} against {again.vea:.7f} V, "
                              f"dVBE {before.dvbe:.8f} against {again.dvbe:.8f} V")
    part.ops += [op for point, op in results.ops.items() if point != check]
    part.core = build_core(part.ops)
    return results
