"""Design curves of the tt, 27 C tables for the datasheet."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import tables  # noqa: E402

DEVICES = ("nfet_01v8", "pfet_01v8")

# key, file, axis label, scale to the plotted unit, log axis, y limits
FIGURES = (
    ("idw", "gmid_idw.png", "ID/W (uA/um)", 1e6, True, (1e-5, 1e3)),
    ("gmro", "gmid_gmro.png", "gm*ro (V/V)", 1.0, True, None),
    ("ft", "gmid_ft.png", "fT (MHz)", 1e-6, True, (1e-2, 1e5)),
    ("vov", "gmid_vov.png", "Vov = |VGS| - |VTH| (V)", 1.0, False, (-0.6, 0.8)),
)


def plot_all(folder, out, corner="tt", temp=27):
    data = [tables.load(folder, name, corner, temp) for name in DEVICES]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for key, name, label, scale, log, limits in FIGURES:
        figure, axes = plt.subplots(1, 2, figsize=(6, 4.5), dpi=100, sharey=True)
        for axis, table in zip(axes, data):
            for length in table["lengths"]:
                curve = tables.branch(table, length)
                axis.plot(curve["gmid"], curve[key] * scale, label=f"L={length:g} um", lw=1.2)
            axis.set_title(f"{table['name']}, {corner} {temp} C", fontsize=9)
            axis.set_xlabel("gm/ID (1/V)", fontsize=9)
            axis.set_xlim(0, 32)
            axis.grid(True, which="both", lw=0.3)
            axis.tick_params(labelsize=8)
            if log:
                axis.set_yscale("log")
        if limits:
            axes[0].set_ylim(*limits)
        axes[0].set_ylabel(label, fontsize=9)
        axes[0].legend(fontsize=7, loc="best")
        figure.suptitle(f"|VDS| = {data[0]['vds']:g} V, VSB = 0, W = {data[0]['width']:g} um",
                        fontsize=8)
        figure.tight_layout()
        path = out / name
        figure.savefig(path)
        plt.close(figure)
        print(path)
