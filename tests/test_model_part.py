import numpy as np
import pytest

from model.charge import build_charge
from model.core import build_core
from model.loop import conversion
from model.part import Part
from model.reading import curvature_error, reading_error
from model.simulate import ChargeRun, Point

from test_model_core import TEMPERATURES, synthetic_ops


def synthetic_part(shortfall=0.0):
    ops = synthetic_ops()
    runs = [ChargeRun(Point(t), 0.5, (0.5 - 1e-4 + (shortfall if t == 0 else 0.0), 0.5 + 1e-4), 0.0, 0.1)
            for t in (0.0, 35.0, 70.0)]
    runs += [ChargeRun(Point(35.0, 1.62), 0.5, (0.5 - 1e-4, 0.5 + 1e-4), 0.0, 0.1)]
    return Part(build_core(ops), build_charge(runs), [18e-15] * 13, ops, tuple(TEMPERATURES))


def test_part_code_is_the_loop_at_its_chop_ratios():
    part = synthetic_part()
    mu = float(part.ratio(25.0))
    assert part.code(25.0, 8192) == int(conversion(np.array([mu - 1e-4]), np.array([mu + 1e-4]), 8192)[0])
    assert part.mu_eff(25.0) == pytest.approx(mu)


def test_line_through_the_insertions_reads_them_back():
    part = synthetic_part()
    first, second = part.mu_eff(np.array([25.0, 60.0]))
    a = 35.0 / (second - first)
    b = 25.0 - a * first
    errors = reading_error(part, 32, a, b)
    # quantisation of an 8192-cycle read is under 0.1 C at the insertions
    assert abs(errors[25]) < 0.1 and abs(errors[60]) < 0.1
    assert np.max(np.abs(curvature_error(part, 32))) < 0.2


def test_a_cold_shortfall_survives_the_trim():
    clean_part = synthetic_part()
    first, second = clean_part.mu_eff(np.array([25.0, 60.0]))
    gain = 35.0 / (second - first)
    clean = curvature_error(clean_part, 32)
    short = curvature_error(synthetic_part(shortfall=-2e-3), 32)
    # 1e-3 short in the mean at 0 C, none at 35 and 70 C: through the quadratic, -1.84e-4
    # at 25 C and +1.02e-4 at 60 C, and the line through them leaves -6.12e-4 at 0 C
    assert short[0] - clean[0] == pytest.approx(gain * -6.12e-4, rel=0.02)
    assert short[70] - clean[70] == pytest.approx(gain * (1.02e-4 + 10 * 2.86e-4 / 35 - 0.0) * -1, rel=0.05)
