#!/usr/bin/env python3
"""Reading shift and step of every trim word at the sign-off corners, schematic at DC."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "thermometer.limits.toml"
SCRATCH = ROOT / "build" / "plots" / "trim"
CORNERS = ("tt", "slow_cold", "fast_hot")
WORDS = 64
NOMINAL = 32
ALPHA = 12
MISSING = 1e30
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")

SCALAR = re.compile(r"^(\w+) = (\S+)\s*$")
ROW = re.compile(r"^(\d+)\t(\S*)\s*$")


class TrimError(Exception):
    pass


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def specification(path=LIMITS):
    """Corners and the trim bars from the specification."""
    with open(path, "rb") as handle:
        spec = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in spec["corner"]}
    bars = {row["name"]: row for row in spec["spec"]}
    limits = {"down": bars["trim_down"]["min"], "up": bars["trim_up"]["min"],
              "step": bars["trim_step"]["max"]}
    return [corners[name] for name in CORNERS], limits


def kit_lines(corner):
    # same files and order as the sign-off decks
    kit = kit_root()
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = "res_{}__cap_{}".format(*("typical" if x == "nom" else x for x in (res, cap)))
    files = [kit / "continuous" / f"parameters_fet_{process}.spice",
             kit / "continuous" / f"parameters_res_{res}.spice",
             kit / "continuous" / f"parameters_cap_{cap}.spice"]
    files += [kit / "continuous" / f"models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [kit / "corners" / f"{process}.spice",
              kit / "corners" / process / "specialized_cells.spice",
              kit / "rescap" / f"{rescap}.spice",
              kit / "rescap" / f"{rescap}__lin.spice"]
    for path in files:
        if not path.is_file():
            raise TrimError(f"{corner['name']}: kit file {path} not found")
    params = [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    return params + [f".include {path}" for path in files] + [".option seed=1"]


def deck(corner):
    temp = corner["temp"]
    bits = [f".param bit{k}={{floor(word/{2 ** k})-2*floor(word/{2 ** (k + 1)})}}"
            for k in range(6)]
    trims = [f"Vtrim{k} trim{k} 0 {{vsup*bit{k}}}" for k in range(6)]
    circuit = [
        f"* trim array at {corner['name']}: mu of every word and dmu/dT at word {NOMINAL}",
        *kit_lines(corner),
        f".temp {temp}",
        f".param vdd={corner['vdd']}",
        f".include {ROOT / 'cells' / 'bias.spice'}",
        f".include {ROOT / 'cells' / 'core.spice'}",
        f".include {ROOT / 'cells' / 'integrator.spice'}",
        f".param vsup={{vdd}} word={NOMINAL}",
        *bits,
        "Vdd vdd 0 {vsup}",
        "XB vdd 0 iref vbn vcm bias",
        "XC vdd 0 iref trim0 trim1 trim2 trim3 trim4 trim5 vea veb core",
        *trims,
        "* idle integrator as the DC load on VEA and VEB, as in the core bench",
        "XI vdd 0 vea veb vcm vcm vcm 0 0 0 0 0 0 integrator",
    ]
    dvbe = "({$p}.v(veb) - {$p}.v(vea))"
    mu = f"{ALPHA} * {dvbe} / ({{$p}}.v(vea) + {ALPHA} * {dvbe})"
    control = f"""
.control
* A failed op leaves no new plot, so every result is preset to {MISSING:g}
* and read from the const plot, where v(vea) does not exist.
setplot const
let mu = vector({WORDS}) * 0 + {MISSING:g}
let mu_hot = {MISSING:g}
let mu_cold = {MISSING:g}

* local slope at word {NOMINAL}
let tnext = {temp} + 1
option temp = $&tnext
op
set p = $curplot
setplot const
let mu_hot = {mu}
let tnext = {temp} - 1
option temp = $&tnext
op
set p = $curplot
setplot const
let mu_cold = {mu}
let dmudt = (mu_hot - mu_cold) / 2
option temp = {temp}

* every word
let c = 0
while c lt {WORDS}
  alterparam word = $&c
  reset
  op
  set p = $curplot
  setplot const
  let mu[c] = {mu}
  let c = c + 1
end

print dmudt
print mu
.endc
.end
"""
    return "\n".join(circuit) + "\n" + control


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
    name = corner["name"]
    folder = SCRATCH / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "trim.sp").write_text(deck(corner))
    try:
        result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL, timeout=1800)
    except FileNotFoundError:
        raise TrimError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise TrimError(f"{name}: ngspice did not finish") from None
    (folder / "trim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n    ".join((result.stdout + result.stderr).splitlines()[-8:])
        raise TrimError(f"{name}: ngspice exited with {result.returncode}:\n    {tail}")
    return parse(result.stdout, name)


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
    axis.set_title(f"Reading shift by trim word, {names}, schematic at DC", fontsize=9)
    finish(figure, axis, out / "trim_shift.png")

    figure, axis = plt.subplots(figsize=(6, 4.5), dpi=100)
    for name, (_, step) in results.items():
        axis.plot(words[1:], step, marker=".", markersize=3, lw=1, label=name)
    axis.axhline(limits["step"], color="grey", ls="--", lw=0.8,
                 label=f"limit ({limits['step']:g} C)")
    axis.set_ylim(bottom=0)
    axis.set_xlabel("trim word (step from the word below)", fontsize=9)
    axis.set_ylabel("reading step (C)", fontsize=9)
    axis.set_title(f"Step between adjacent words, {names}, schematic at DC", fontsize=9)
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
        with ThreadPoolExecutor(max_workers=3) as pool:
            jobs = {corner["name"]: pool.submit(simulate, corner) for corner in corners}
            runs = {}
            errors = []
            for name, job in jobs.items():
                try:
                    runs[name] = job.result()
                except TrimError as error:
                    errors.append(str(error))
        if errors:
            raise TrimError("\n".join(errors))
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
