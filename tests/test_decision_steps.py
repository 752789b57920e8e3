import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "benches" / "decision_steps.py"
spec = importlib.util.spec_from_file_location("decision_steps", PATH)
steps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(steps)


def test_corners_cover_the_window_and_repeat_each_period():
    points = steps.corners(first_fall=1e-6, period=1e-6, window=60e-9, spacing=0.25e-9)
    times = [time for time, _ in points]
    assert times[0] == pytest.approx(1e-6 - 0.25e-9)
    assert times[-2] == pytest.approx(1e-6 + 59.75e-9)
    assert times[-1] - times[0] == pytest.approx(1e-6)
    gaps = [later - earlier for earlier, later in zip(times[:-2], times[1:-1])]
    assert max(gaps) == pytest.approx(0.25e-9) and min(gaps) == pytest.approx(0.25e-9)
    assert points[-1][1] == points[0][1]


def test_source_repeats_from_its_first_corner():
    text = steps.source(steps.corners(2e-6, 1e-6, 10e-9, 1e-9))
    assert text.startswith("Vdecision_steps decision_steps 0 pwl(0 0 1.999000e-06 0 ")
    assert "r=1.999000e-06" in text
