import numpy as np
import pytest

from model.core import (ALPHA, Junction, build_core, fit_junction, ratio, thermal_voltage)
from model.simulate import OperatingPoint, Point

TEMPERATURES = np.array([0.0, 25.0, 35.0, 60.0, 70.0])
TRUE = Junction(vg0=1.17, eta=3.6, log_is=-37.0)


def current(temperature_c):
    return 0.4e-6 * np.exp(0.003 * (np.asarray(temperature_c) - 27))


def test_fit_recovers_vg0_and_eta():
    vbe = TRUE.vbe(TEMPERATURES, current(TEMPERATURES))
    fitted = fit_junction(TEMPERATURES, vbe, current(TEMPERATURES))
    assert fitted.vg0 == pytest.approx(1.17, abs=1e-6)
    assert fitted.eta == pytest.approx(3.6, abs=1e-4)
    assert fitted.log_is == pytest.approx(-37.0, abs=1e-4)


def test_vbe_falls_about_2_mv_per_kelvin():
    slope = (TRUE.vbe(71.0, 0.4e-6) - TRUE.vbe(70.0, 0.4e-6)) * 1e3
    assert -2.6 < slope < -1.4


def test_fit_needs_three_temperatures():
    with pytest.raises(ValueError):
        fit_junction([0.0, 70.0], [0.7, 0.55], [1e-6, 1e-6])


def test_ratio_form():
    assert ratio(0.6, 0.05) == pytest.approx(ALPHA * 0.05 / (0.6 + ALPHA * 0.05))


def synthetic_ops(shift_word=40, shift=1.3):
    """A part whose word 40 carries 1.3 times the current of word 32, and whose 1:8 ratio
    reads 1% high."""
    ops = []
    for word, scale in ((32, 1.0), (shift_word, shift)):
        for t in TEMPERATURES:
            i = current(t) * scale
            vea = TRUE.vbe(t, i)
            dvbe = thermal_voltage(t) * np.log(8 * 1.01)
            ops.append(OperatingPoint(Point(float(t), 1.8, word), float(vea), float(vea + dvbe), float(i * 10)))
    for t in (0.0, 70.0):
        i = current(t)
        vea = TRUE.vbe(t, i) + 1e-4
        dvbe = thermal_voltage(t) * np.log(8 * 1.01) - 2e-5
        ops.append(OperatingPoint(Point(t, 1.62, 32), float(vea), float(vea + dvbe), float(i * 10)))
    return ops


def test_core_reproduces_its_points_and_the_array_shift():
    core = build_core(synthetic_ops())
    for t in TEMPERATURES:
        assert core.vbe(t) == pytest.approx(TRUE.vbe(t, current(t)), abs=1e-7)
        assert core.dvbe(t) == pytest.approx(thermal_voltage(t) * np.log(8.08), abs=1e-8)
        # word 40 moves VBE up by VT ln 1.3, not down
        assert core.vbe(t, 40) - core.vbe(t) == pytest.approx(thermal_voltage(t) * np.log(1.3), abs=1e-7)
    assert core.vbe(35.0, 32, 1.62) - core.vbe(35.0) == pytest.approx(1e-4, abs=1e-8)
    assert core.dvbe(35.0, 32, 1.62) - core.dvbe(35.0) == pytest.approx(-2e-5, abs=1e-9)


def test_core_refuses_a_word_it_has_not_seen():
    core = build_core(synthetic_ops())
    with pytest.raises(KeyError):
        core.ratio(25.0, 12)
