"""Datasheet curves of the model bench: reading error after trim against temperature."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
LIMIT = 2.0


def read_curve(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    columns = {name: [float(row[name]) for row in rows] for name in rows[0]}
    if "temperature_c" not in columns:
        raise ValueError(f"{path}: no temperature_c column")
    return columns


def runs(folder):
    """Every run of the model bench by corner: the nominal part first, then the seeds."""
    found = {}
    for path in sorted(folder.glob("*/error_curve.csv")):
        name = path.parent.name
        corner = name.split("_sample_")[0]
        if corner not in COLOURS:
            raise ValueError(f"{path}: unknown corner {corner}")
        found.setdefault(corner, []).append((name, read_curve(path)))
    if not found:
        raise ValueError(f"no error_curve.csv under {folder}")
    return found


def plot(found, column, title, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, curves in found.items():
        for name, curve in curves:
            nominal = "_sample_" not in name
            # the largest error of either sign, whose sign flips where the two insertion cases cross
            magnitude = [abs(value) for value in curve[column]]
            axes.plot(curve["temperature_c"], magnitude, color=COLOURS[corner],
                      linewidth=2.0 if nominal else 0.7, alpha=1.0 if nominal else 0.6,
                      label=corner if nominal else None)
    axes.axhline(LIMIT, color="black", linestyle="--", linewidth=0.8)
    axes.set_ylim(0, LIMIT * 1.1)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("largest reading error, magnitude (C)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/thermometer/spec/model",
                        help="the model bench's folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/img")
    args = parser.parse_args(argv)
    try:
        found = runs(args.run)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    plot(found, "two_point_c", "After the two-point trim, 0.4 C insertion errors of opposite sign",
         args.out / "trimmed_error.png")
    plot(found, "single_point_c", "After a single-point trim at 25 C", args.out / "single_point_error.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
