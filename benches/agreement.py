"""Agreement bench: transistors against the model at one corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.core import ratio  # noqa: E402
from model.part import NOMINAL_VDD, build_part  # noqa: E402
from model.simulate import Point, SimulationError, run_ngspice, simulate_blocks  # noqa: E402
from trim.procedure import load_steps, nominal_line  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CYCLES = 128
WORD = 32
SPAN = np.arange(0.0, 71.0, 5.0)

class BenchError(RuntimeError):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def conversion_deck(header, netlist):
    """The conversion bench's own deck, with the corner's models and cells in front."""
    lines = (ROOT / "benches" / "conversion.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return "\n".join([
        "* agreement: the conversion bench's 128-cycle conversion",
        f".include {header}",
        f".include {netlist}",
        body,
        ".end",
        "",
    ])


def transistor_conversion(header, netlist, folder):
    deck = folder / "conversion.sp"
    deck.write_text(conversion_deck(header, netlist))
    figures = read_figures(run_ngspice(deck, timeout=5400))
    for name in ("code", "mu", "mu_eff", "vbe_mv", "dvbe_mv"):
        if name not in figures:
            raise BenchError(f"conversion: no {name} printed")
    return figures


def fit_temperatures(corner_c, distance=15.0):
    """Three temperatures over 0 to 70 C for the model's fit, none near the corner's own."""
    allowed = [float(t) for t in SPAN if abs(t - corner_c) >= distance]
    if len(allowed) < 3:
        raise BenchError(f"no three fit temperatures {distance} C away from {corner_c} C")
    return allowed[0], allowed[len(allowed) // 2], allowed[-1]


def transistor_ratio(header, netlist, folder, corner_c, vdd):
    point = Point(corner_c, vdd, WORD)
    results = simulate_blocks(folder, header, netlist, [point], [])
    op = results.ops[point]
    return float(ratio(op.vea, op.dvbe))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"agreement: {missing} is not set", file=sys.stderr)
        return 2

    try:
        # the model from simulations away from the corner's temperature, at its supply alone
        temperatures = fit_temperatures(corner_c)
        supplies = () if vdd == NOMINAL_VDD else (vdd,)
        part = build_part(folder / "model", header, netlist, dc_temperatures=temperatures,
                          charge_temperatures=temperatures, supplies=supplies)
        model_ratio = float(part.ratio(corner_c, WORD, vdd))
        model_mu_eff = float(part.mu_eff(corner_c, WORD, vdd))
        model_code = part.code(corner_c, CYCLES, WORD, vdd)

        # transistors at the corner
        dc_ratio = transistor_ratio(header, netlist, folder / "dc", corner_c, vdd)
        conversion = transistor_conversion(header, netlist, folder)
    except (BenchError, SimulationError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    gain, _ = nominal_line(load_steps())
    figures = {
        "ratio_error_pct": 100 * (dc_ratio - model_ratio) / model_ratio,
        "code_error_counts": conversion["code"] - model_code,
        "mu_eff_error_c": gain * (conversion["mu_eff"] - model_mu_eff),
        "transistor_ratio": dc_ratio,
        "model_ratio": model_ratio,
        "transistor_code": conversion["code"],
        "model_code": model_code,
        "transistor_mu_eff": conversion["mu_eff"],
        "model_mu_eff": model_mu_eff,
        "conversion_mu_less_dc_ratio": conversion["mu"] - dc_ratio,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"agreement: {name} could not be computed", file=sys.stderr)
            return 1
    print(f"model fitted at {', '.join(f'{t:g}' for t in temperatures)} C, read at {corner_c:g} C and {vdd:g} V")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
