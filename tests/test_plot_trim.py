import importlib.util
import os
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


def test_specification_gives_the_corners_and_trim_bars():
    corners, limits = plot_trim.specification()
    assert [corner["name"] for corner in corners] == ["tt", "slow_cold", "fast_hot"]
    assert corners[1]["temp"] == 0 and corners[1]["vdd"] == 1.62
    assert set(limits) == {"down", "up", "step"}


def fake_signoff(tmp_path, monkeypatch, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "signoff").write_text("#!/bin/sh\n" + script)
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(plot_trim, "RUNS", tmp_path / "runs")


def test_missing_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(plot_trim.TrimError, match="signoff not found"):
        plot_trim.simulate({"name": "tt"})


def test_run_without_a_log_fails(monkeypatch, tmp_path):
    fake_signoff(tmp_path, monkeypatch, "echo 'core bench: no operating point'; exit 1\n")
    with pytest.raises(plot_trim.TrimError, match="no core bench log"):
        plot_trim.simulate({"name": "tt"})


def test_stale_log_is_not_read(monkeypatch, tmp_path):
    fake_signoff(tmp_path, monkeypatch, "exit 1\n")
    stale = tmp_path / "runs" / "tt" / "run.log"
    stale.parent.mkdir(parents=True)
    stale.write_text(printout(table(np.full(63, 0.2))))
    with pytest.raises(plot_trim.TrimError, match="no core bench log"):
        plot_trim.simulate({"name": "tt"})


def test_log_of_a_missed_row_is_read(monkeypatch, tmp_path):
    # signoff sim exits 1 when trim_step is missed; the table in the log still counts
    mu = table(np.full(63, 0.3))
    log = tmp_path / "runs" / "fast_hot" / "run.log"
    fake_signoff(tmp_path, monkeypatch,
                 f"mkdir -p {log.parent}\ncat > {log} <<'END'\n{printout(mu)}END\nexit 1\n")
    values, dmudt = plot_trim.simulate({"name": "fast_hot"})
    assert dmudt == pytest.approx(DMUDT)
    assert values == pytest.approx(mu, rel=1e-9)
