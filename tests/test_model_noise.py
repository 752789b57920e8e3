import numpy as np
import pytest

from model.noise import box_weight, chop_weight, code_noise, integrate, ktc_variance, sampled_variance

PERIOD = 1e-6
FREQUENCY = np.geomspace(1.0, 1e10, 201)


def test_integrate_flat_spectrum():
    assert integrate([0.0, 1e6], [2e-16, 2e-16]) == pytest.approx(2e-10)


def test_integrate_refuses_a_garbled_spectrum():
    with pytest.raises(ValueError):
        integrate([1.0, 10.0, 5.0], [1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        integrate([1.0, 10.0], [1.0, np.nan])


@pytest.mark.parametrize("weight", [box_weight, chop_weight])
def test_white_noise_averages_as_one_over_n(weight):
    # white up to 10 GHz: sigma^2 per sample, sigma^2 / N for the mean, with or without the chop
    density = np.full_like(FREQUENCY, 1e-16)
    sigma2 = integrate(FREQUENCY, density)
    for cycles in (128, 8192):
        assert sampled_variance(FREQUENCY, density, weight, cycles, PERIOD) == pytest.approx(sigma2 / cycles, rel=0.03)


def test_chop_removes_slow_noise_that_the_plain_mean_keeps():
    # a 1/f spectrum below a flat floor far under it
    density = 1e-10 / FREQUENCY + 1e-22
    plain = sampled_variance(FREQUENCY, density, box_weight, 8192, PERIOD)
    chopped = sampled_variance(FREQUENCY, density, chop_weight, 8192, PERIOD)
    # plain: about S1 ln(f_box / 1 Hz) with f_box near 1/(N T)
    assert plain == pytest.approx(1e-10 * np.log(1 / (8192 * PERIOD)), rel=0.3)
    assert chopped < plain / 2


def test_ktc():
    assert ktc_variance(1e-12, 26.85) == pytest.approx(2 * 1.380649e-23 * 300 * 1e-12)


def test_code_noise_ktc_term():
    # 13 units of 15 fF at 27 C and S = 1.28 V: about 0.0148 C at 635 C per unit of mu
    flat = (FREQUENCY, np.full_like(FREQUENCY, 1e-30))
    budget = code_noise(8192, PERIOD, 27.0, 0.5, 1.28, 15e-15, 13 * 15e-15, flat, flat, flat, 1.0)
    assert 635 * np.sqrt(budget.ktc) == pytest.approx(0.0148, rel=0.03)
    assert budget.emitter < 1e-20 and budget.ota_white + budget.ota_flicker < 1e-20


def test_code_noise_emitter_term_weights_each_branch():
    # white noise of 1e-8 V^2 per sample on VEA alone; a zero does not see VEA here
    vea = (FREQUENCY, np.full_like(FREQUENCY, 1e-8 / 1e10))
    quiet = (FREQUENCY, np.full_like(FREQUENCY, 1e-40))
    budget = code_noise(128, PERIOD, 27.0, 0.25, 1.0, 15e-15, 13 * 15e-15, vea, quiet, quiet, 1.0)
    assert budget.emitter == pytest.approx(0.25 * 1e-8 / 128, rel=0.03)
