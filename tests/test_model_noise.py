import numpy as np
import pytest

from model.noise import box_weight, chop_weight, code_noise, integrate, ktc_variance, sampled_variance, share
from model.simulate import DC_PATH, Point, SimulationError, integrating_lines, read_integrating_op, source_totals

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


def test_share_of_a_flat_part():
    whole = np.full_like(FREQUENCY, 4e-16)
    part = np.full_like(FREQUENCY, 1e-16)
    assert share(FREQUENCY, part, whole) == pytest.approx(0.25)
    assert share(FREQUENCY, whole, part) == pytest.approx(4.0)


def test_share_refuses_a_silent_or_garbled_spectrum():
    with pytest.raises(ValueError):
        share(FREQUENCY, np.zeros_like(FREQUENCY), np.zeros_like(FREQUENCY))
    with pytest.raises(ValueError):
        share(FREQUENCY[::-1], np.ones_like(FREQUENCY), np.ones_like(FREQUENCY))


def test_top_level_sources_keep_their_own_names():
    # ngspice names a top-level resistor's vectors onoise_NAME and its parts onoise_NAME_thermal
    ones = np.ones(3)
    vectors = {"frequency": ones, "onoise_spectrum": ones, "onoise_total": ones,
               "onoise_rdc_path": 2 * ones, "onoise_rdc_path_thermal": 2 * ones,
               "onoise_rbs": 3 * ones, "onoise_rbs_1overf": 0 * ones,
               "onoise.m.xota.xm3.msky130_fd_pr__nfet_01v8": 5 * ones,
               "onoise.m.xota.xm3.msky130_fd_pr__nfet_01v8_1overf": 4 * ones}
    totals = source_totals(vectors)
    assert set(totals) == {"rdc_path", "rbs", "xota.xm3.msky130_fd_pr__nfet_01v8"}
    assert totals["rdc_path"][0] == 2 and totals["rbs"][0] == 3


def test_integrating_run_holds_ph2_with_the_reset_open():
    lines = integrating_lines("ota", Point(27.0), "/run")
    noise = next(k for k, line in enumerate(lines) if line.startswith("noise "))
    assert lines.index("alter vclk_level dc = 1") < noise
    assert lines.index("alter vrst_level dc = 0") < noise
    assert lines[noise].startswith("noise v(sum) vnoise_in ")
    assert "Rdc_path sum out" in DC_PATH


INTEGRATING_HEADER = " vdda v(ph2) v(ph1) v(rst) v(bs) v(xint.rp) v(sum) v(out)\n"


def test_integrating_op_in_ph2_passes(tmp_path):
    path = tmp_path / "op_ota.txt"
    path.write_text(INTEGRATING_HEADER + " 1.8 1.8 0 0 1.8 0.3025 0.3025 0.3049\n")
    read_integrating_op(path, 1.8)


@pytest.mark.parametrize("row", [
    " 1.8 0 1.8 0 1.8 0.3025 0.3025 0.3049\n",      # PH1 in place of PH2
    " 1.8 1.8 0 1.8 1.8 0.3025 0.3025 0.3049\n",    # reset switch closed
    " 1.8 1.8 0 0 1.8 0.1994 0.1994 1.8000\n",      # OUT at the rail
    " 1.8 1.8 0 0 1.8 0.3000 0.3025 0.3049\n",      # right plate off SUM
    " 1.8 1.8 0 0 1.8 0.3025 0.3025\n",             # a column short
])
def test_integrating_op_out_of_phase_or_garbled_fails(tmp_path, row):
    path = tmp_path / "op_ota.txt"
    path.write_text(INTEGRATING_HEADER + row)
    with pytest.raises(SimulationError):
        read_integrating_op(path, 1.8)


def test_integrating_op_missing_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_integrating_op(tmp_path / "op_ota.txt", 1.8)
