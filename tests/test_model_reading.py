import numpy as np
import pytest

from model.charge import ChargeError, interpolate
from model.reading import envelope, worst


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert worst([0.3, -1.2]) == -1.2
    assert worst([-1.2, 0.3]) == -1.2
    assert worst([1.2, -0.3]) == 1.2
    assert worst([-0.3, 1.2]) == 1.2


def test_envelope_keeps_the_signed_worst_at_each_temperature_in_either_order():
    first, second = np.array([0.3, -1.2, 0.0]), np.array([-0.5, 0.4, 0.2])
    assert list(envelope([first, second])) == [-0.5, -1.2, 0.2]
    assert list(envelope([second, first])) == [-0.5, -1.2, 0.2]


def test_worst_over_arrays():
    assert worst([np.array([0.1, 0.5]), np.array([-0.7, 0.2])]) == -0.7
    assert worst([np.array([-0.7, 0.2]), np.array([0.1, 0.9])]) == 0.9


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([0.1, np.nan])


def test_interpolation_keeps_a_cold_shortfall():
    # 2e-3 short at 0 C, none at 35 and 70 C: nothing at the trim temperatures' far side
    assert interpolate(0.0, [0, 35, 70], [-2e-3, 0, 0]) == pytest.approx(-2e-3)
    assert interpolate(70.0, [0, 35, 70], [-2e-3, 0, 0]) == pytest.approx(0)
    assert interpolate(52.5, [0, 35, 70], [-2e-3, 0, 0]) == pytest.approx(-2e-3 * 17.5 * -17.5 / (35 * 70))


def test_charge_error_supply_shift():
    charge = ChargeError((0.0, 35.0, 70.0), ((1e-4, 2e-4), (1e-4, 2e-4), (1e-4, 2e-4)),
                         35.0, {1.62: (3e-4, 2e-4)})
    first, second = charge(10.0, 1.62)
    assert first == pytest.approx(3e-4) and second == pytest.approx(2e-4)
    with pytest.raises(KeyError):
        charge(10.0, 1.98)
