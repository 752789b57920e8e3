import importlib.util
from pathlib import Path

import numpy as np
import pytest

PATH = Path(__file__).resolve().parents[1] / "doc" / "plot_trim.py"
spec = importlib.util.spec_from_file_location("plot_trim", PATH)
plot_trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_trim)

DMUDT = 1.6e-3


def table(steps_c):
    """mu of every word falling by the given steps in C, word 32 at 0.5."""
    readings = np.concatenate([[0.0], -np.cumsum(steps_c)])
    readings -= readings[32]
    return 0.5 + readings * DMUDT


def printout(mu, dmudt=DMUDT):
    lines = ["Note: Compatibility modes selected: hs a", "",
             f"dmudt = {dmudt:.10e}",
             "                                Constant values",
             "-" * 80, "Index   mu              ", "-" * 80]
    lines += [f"{word}\t{value:.10e}\t" for word, value in enumerate(mu)]
    return "\n".join(lines) + "\n"


def test_shift_and_inner_worst_step():
    steps = np.full(63, 0.2)
    steps[40] = 0.3                       # between words 40 and 41
    shift, step = plot_trim.curves(table(steps), DMUDT)
    assert shift[32] == 0
    assert shift[0] == pytest.approx(32 * 0.2)
    assert shift[63] == pytest.approx(-(30 * 0.2 + 0.3))
    assert step == pytest.approx(steps)
    figures = plot_trim.summary(shift, step)
    assert figures["down"] == pytest.approx(6.4)
    assert figures["up"] == pytest.approx(6.3)
    assert figures["step"] == pytest.approx(0.3)
    assert figures["word"] == 41


def test_worst_step_at_the_end_words_and_against_the_slope():
    steps = np.full(63, 0.2)
    steps[62] = 0.35
    shift, step = plot_trim.curves(table(steps), DMUDT)
    assert plot_trim.summary(shift, step)["word"] == 63

    steps = np.full(63, 0.2)
    steps[0] = -0.27                      # word 1 reads higher than word 0
    shift, step = plot_trim.curves(table(steps), DMUDT)
    figures = plot_trim.summary(shift, step)
    assert figures["step"] == pytest.approx(0.27)
    assert figures["word"] == 1
    assert figures["down"] == pytest.approx(31 * 0.2 - 0.27)


def test_printout_is_read_back():
    mu = table(np.linspace(0.3, 0.2, 63))
    values, dmudt = plot_trim.parse(printout(mu), "tt")
    assert dmudt == pytest.approx(DMUDT)
    assert values == pytest.approx(mu, rel=1e-9)


@pytest.mark.parametrize("damage", ["missing_row", "sentinel", "garbled", "nan", "no_slope",
                                    "negative_slope", "repeated_row"])
def test_bad_printout_fails(damage):
    mu = table(np.full(63, 0.2))
    text = printout(mu)
    row = f"17\t{mu[17]:.10e}\t\n"
    slope = f"dmudt = {DMUDT:.10e}\n"
    text = {
        "missing_row": text.replace(row, ""),
        "sentinel": text.replace(row, "17\t1.0000000000e+30\t\n"),
        "garbled": text.replace(row, "17\t4.98-01\t\n"),
        "nan": text.replace(row, "17\tnan\t\n"),
        "no_slope": text.replace(slope, ""),
        "negative_slope": text.replace(slope, "dmudt = -1.6000000000e-03\n"),
        "repeated_row": text + row,
    }[damage]
    with pytest.raises(plot_trim.TrimError):
        plot_trim.parse(text, "tt")


def test_decks_name_the_kit_files_of_each_corner():
    corners, limits = plot_trim.specification()
    assert [corner["name"] for corner in corners] == ["tt", "slow_cold", "fast_hot"]
    assert set(limits) == {"down", "up", "step"}
    text = plot_trim.deck(corners[1])
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high__lin.spice" in text
    assert ".temp 0\n" in text and ".param vdd=1.62\n" in text


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corners, _ = plot_trim.specification()
    with pytest.raises(plot_trim.TrimError, match="kit file"):
        plot_trim.deck(corners[0])
