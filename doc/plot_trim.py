#!/usr/bin/env python3
"""Reading shift and step of every trim word at the sign-off corners, from the core bench (extracted core, DC)."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "thermometer.limits.toml"
CONFIG = ROOT / "signoff" / "thermometer.toml"
RUNS = ROOT / "build" / "signoff" / "thermometer.sim.core" / "spec" / "core"
CORNERS = ("tt", "slow_cold", "fast_hot")
WORDS = 64
NOMINAL = 32
MISSING = 1e30

SCALAR = re.compile(r"^(\w+) = (\S+)\s*$")
ROW = re.compile(r"^(\d+)\t(\S*)\s*$")


class TrimError(Exception):
    pass


def specification(path=LIMITS):
    """Corners and the trim bars from the specification."""
    with open(path, "rb") as handle:
        spec = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in spec["corner"]}
    bars = {row["name"]: row for row in spec["spec"]}
    limits = {"down": bars["trim_down"]["min"], "up": bars["trim_up"]["min"],
              "step": bars["trim_step"]["max"]}
    return [corners[name] for name in CORNERS], limits


def number(text, label):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{label}: unreadable value {text!r}") from None
    if not math.isfinite(value) or abs(value) >= MISSING / 10:
        raise TrimError(f"{label}: no value (read {text})")
    return value


def parse(output, label):
    """mu of every word and dmu/dT from the deck's printout."""
    dmudt = None
    mu = {}
    for line in output.splitlines():
        scalar = SCALAR.match(line.strip())
        if scalar and scalar.group(1) == "dmudt":
            dmudt = number(scalar.group(2), f"{label} dmu/dT")
            continue
        row = ROW.match(line)
        if row:
            word = int(row.group(1))
            if word in mu or word >= WORDS:
                raise TrimError(f"{label}: unexpected row for word {word}")
            mu[word] = number(row.group(2), f"{label} mu at word {word}")
    if dmudt is None:
        raise TrimError(f"{label}: no dmu/dT in the output")
    if dmudt <= 0:
        raise TrimError(f"{label}: dmu/dT is {dmudt:g}, not positive")
    absent = [word for word in range(WORDS) if word not in mu]
    if absent:
        raise TrimError(f"{label}: no mu for words {absent}")
    values = np.array([mu[word] for word in range(WORDS)])
    if np.any(values <= 0) or np.any(values >= 1):
        raise TrimError(f"{label}: mu outside 0 to 1")
    return values, dmudt


def curves(mu, dmudt):
    """Reading shift of every word against the nominal word, and the step into each word, in C."""
    mu = np.asarray(mu, dtype=float)
    shift = (mu - mu[NOMINAL]) / dmudt
    step = np.abs(np.diff(mu)) / dmudt
    return shift, step


def summary(shift, step):
    # step[k] lies between words k and k + 1
    worst = int(np.argmax(step))
    return {"down": float(shift[0]), "up": float(-shift[-1]),
            "step": float(step[worst]), "word": worst + 1}


def simulate(corner):
    """The core bench at one corner; its log prints mu of every word and dmu/dT.

    signoff sim exits 1 when a row is missed (trim_step at fast_hot), so the
    log, not the exit code, decides: a run that printed no table fails in parse.
    """
    name = corner["name"]
    command = ["signoff", "sim", str(CONFIG), "core", "--corner", name]
    log = RUNS / name / "run.log"
    log.unlink(missing_ok=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=1800)
    except FileNotFoundError:
        raise TrimError("signoff not found") from None
    except subprocess.TimeoutExpired:
        raise TrimError(f"{name}: the core bench did not finish") from None
    if not log.is_file():
        tail = "\n    ".join((result.stdout + result.stderr).splitlines()[-8:])
        raise TrimError(f"{name}: no core bench log ({log}):\n    {tail}")
    return parse(log.read_text(), name)


def plot(results, limits, out):
    out.mkdir(parents=True, exist_ok=True)
    names = ", ".join(results)
    words = np.arange(WORDS)

    figure, axis = plt.subplots(figsize=(6, 4.5), dpi=100)
    for name, (shift, _) in results.items():
        axis.plot(words, shift, marker=".", markersize=3, lw=1, label=name)
    coverage = f"coverage (+{limits['down']:g} / -{limits['up']:g} C)"
    axis.axhline(limits["down"], color="grey", ls="--", lw=0.8, label=coverage)
    axis.axhline(-limits["up"], color="grey", ls="--", lw=0.8)
    axis.axvline(NOMINAL, color="grey", ls=":", lw=0.6)
    axis.set_xlabel("trim word", fontsize=9)
    axis.set_ylabel("reading shift against word 32 (C)", fontsize=9)
    axis.set_title(f"Reading shift by trim word, {names}, extracted core at DC", fontsize=9)
    finish(figure, axis, out / "trim_shift.png")

    figure, axis = plt.subplots(figsize=(6, 4.5), dpi=100)
    for name, (_, step) in results.items():
        axis.plot(words[1:], step, marker=".", markersize=3, lw=1, label=name)
    axis.axhline(limits["step"], color="grey", ls="--", lw=0.8,
                 label=f"limit ({limits['step']:g} C)")
    axis.set_ylim(bottom=0)
    axis.set_xlabel("trim word (step from the word below)", fontsize=9)
    axis.set_ylabel("reading step (C)", fontsize=9)
    axis.set_title(f"Step between adjacent words, {names}, extracted core at DC", fontsize=9)
    finish(figure, axis, out / "trim_step.png")


def finish(figure, axis, path):
    axis.set_xlim(0, WORDS - 1)
    axis.set_xticks([*range(0, WORDS - 1, 8), WORDS - 1])
    axis.grid(True, lw=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/img", help="folder for the PNGs")
    args = parser.parse_args()

    try:
        corners, limits = specification()
        # one corner after the other: signoff sim empties its folder on every run
        runs = {corner["name"]: simulate(corner) for corner in corners}
    except TrimError as error:
        sys.exit(f"plot_trim: no plots\n{error}")

    results = {name: curves(mu, dmudt) for name, (mu, dmudt) in runs.items()}
    plot(results, limits, Path(args.out))

    print(f"{'corner':<10} {'dmu/dT (1/C)':>13} {'down (C)':>9} {'up (C)':>8} "
          f"{'step (C)':>9}  words")
    for name, (shift, step) in results.items():
        figures = summary(shift, step)
        print(f"{name:<10} {runs[name][1]:13.5e} {figures['down']:9.5f} {figures['up']:8.5f} "
              f"{figures['step']:9.5f}  {figures['word'] - 1} to {figures['word']}")


if __name__ == "__main__":
    main()
