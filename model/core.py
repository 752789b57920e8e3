"""The PNP pair and its trim array at DC."""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_REFERENCE = 300.15           # 27 C
ALPHA = 12
RATIO = 8                      # QB carries eight units, QA one


def thermal_voltage(temperature_c):
    return BOLTZMANN * (np.asarray(temperature_c, dtype=float) + KELVIN) / CHARGE


def ratio(vbe, dvbe, alpha=ALPHA):
    """mu = alpha dVBE / (VBE + alpha dVBE)"""
    return alpha * dvbe / (vbe + alpha * dvbe)


@dataclass(frozen=True)
class Junction:
    """VBE = (kT/q) ln(I / IS(T)), IS(T) = IS_r (T/T_r)^eta exp((q VG0 / k)(1/T_r - 1/T))"""
    vg0: float
    eta: float
    log_is: float              # ln IS_r; the emitter's share of the core current folds into it

    def saturation_current(self, temperature_c):
        kelvin = np.asarray(temperature_c, dtype=float) + KELVIN
        return np.exp(self.log_is + self.eta * np.log(kelvin / T_REFERENCE)
                      + CHARGE * self.vg0 / BOLTZMANN * (1 / T_REFERENCE - 1 / kelvin))

    def vbe(self, temperature_c, current):
        return thermal_voltage(temperature_c) * np.log(current / self.saturation_current(temperature_c))


def fit_junction(temperature_c, vbe, current):
    """Least squares of VBE/VT - ln I = -ln IS_r - eta ln(T/T_r) - (q VG0/k)(1/T_r - 1/T),
    which is linear in ln IS_r, eta and VG0."""
    temperature_c = np.asarray(temperature_c, dtype=float)
    if temperature_c.size < 3 or np.unique(temperature_c).size < 3:
        raise ValueError("a VBE fit needs at least three temperatures")
    kelvin = temperature_c + KELVIN
    left = np.asarray(vbe) / thermal_voltage(temperature_c) - np.log(current)
    design = np.column_stack([
        -np.ones_like(kelvin),
        -np.log(kelvin / T_REFERENCE),
        -CHARGE / BOLTZMANN * (1 / T_REFERENCE - 1 / kelvin),
    ])
    (log_is, eta, vg0), *_ = np.linalg.lstsq(design, left, rcond=None)
    return Junction(vg0=float(vg0), eta=float(eta), log_is=float(log_is))


def fit_polynomial(temperature_c, values, degree):
    """Polynomial in (T - 27 C) of at most `degree`, lowered to what the points carry."""
    temperature_c = np.asarray(temperature_c, dtype=float)
    degree = min(degree, np.unique(temperature_c).size - 1)
    return np.polynomial.Polynomial.fit(temperature_c - 27.0, values, degree)


@dataclass
class Core:
    """The core of one part at one supply: VBE from the fitted junction at the core's own
    current, dVBE = (kT/q) ln(8 rho), and each simulated word's current against word 32."""
    junction: Junction
    log_current: np.polynomial.Polynomial       # ln I_core(T) at word 32
    log_rho: dict                                # word -> ln rho(T), the 1:8 ratio's own error
    log_array: dict                              # word -> ln(I(w, T) / I(32, T))
    supply_shift: dict                           # vdd -> (dVBE shift poly, VBE shift poly), word 32 base

    def current(self, temperature_c, word=32):
        scale = np.exp(self.log_array[word](np.asarray(temperature_c) - 27.0)) if word != 32 else 1.0
        return np.exp(self.log_current(np.asarray(temperature_c) - 27.0)) * scale

    def vbe(self, temperature_c, word=32, vdd=1.8):
        value = self.junction.vbe(temperature_c, self.current(temperature_c, word))
        if vdd != 1.8:
            value = value + self.supply_shift[vdd][1](np.asarray(temperature_c) - 27.0)
        return value

    def dvbe(self, temperature_c, word=32, vdd=1.8):
        value = thermal_voltage(temperature_c) * (np.log(RATIO) + self.log_rho[word](np.asarray(temperature_c) - 27.0))
        if vdd != 1.8:
            value = value + self.supply_shift[vdd][0](np.asarray(temperature_c) - 27.0)
        return value

    def ratio(self, temperature_c, word=32, vdd=1.8):
        if word not in self.log_rho:
            raise KeyError(f"word {word} was not simulated for this part")
        if vdd != 1.8 and vdd not in self.supply_shift:
            raise KeyError(f"supply {vdd} V was not simulated for this part")
        return ratio(self.vbe(temperature_c, word, vdd), self.dvbe(temperature_c, word, vdd))


def build_core(ops, nominal_vdd=1.8):
    """Core of one part from DC operating points (simulate.OperatingPoint) at word 32 and
    1.8 V over temperature, any other words at 1.8 V, and word 32 at other supplies."""
    def select(word, vdd):
        chosen = sorted((op for op in ops if op.point.word == word and op.point.vdd == vdd),
                        key=lambda op: op.point.temperature_c)
        return (np.array([op.point.temperature_c for op in chosen]),
                np.array([op.vea for op in chosen]), np.array([op.dvbe for op in chosen]),
                np.array([op.core_current for op in chosen]))

    temperature, vea, dvbe, current = select(32, nominal_vdd)
    junction = fit_junction(temperature, vea, current)
    log_current = fit_polynomial(temperature, np.log(current), 2)
    vt = thermal_voltage(temperature)
    log_rho = {32: fit_polynomial(temperature, dvbe / vt - np.log(RATIO), 2)}
    log_array = {}
    core = Core(junction, log_current, log_rho, log_array, {})

    for word in sorted({op.point.word for op in ops if op.point.vdd == nominal_vdd} - {32}):
        t_word, vea_word, dvbe_word, _ = select(word, nominal_vdd)
        if t_word.size < 2:
            raise ValueError(f"word {word} needs at least two temperatures")
        vt_word = thermal_voltage(t_word)
        # The word's current against word 32, seen through the junction at the same temperature
        base = junction.vbe(t_word, core.current(t_word))
        log_array[word] = fit_polynomial(t_word, (vea_word - base) / vt_word, 2)
        log_rho[word] = fit_polynomial(t_word, dvbe_word / vt_word - np.log(RATIO), 2)

    for vdd in sorted({op.point.vdd for op in ops} - {nominal_vdd}):
        t_supply, vea_supply, dvbe_supply, _ = select(32, vdd)
        if t_supply.size < 2:
            raise ValueError(f"supply {vdd} V needs at least two temperatures at word 32")
        at_nominal = [core.dvbe(t_supply), core.vbe(t_supply)]
        core.supply_shift[vdd] = (fit_polynomial(t_supply, dvbe_supply - at_nominal[0], 1),
                                  fit_polynomial(t_supply, vea_supply - at_nominal[1], 1))
    return core
