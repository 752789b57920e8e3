#!/usr/bin/env python3
"""Types out cells/core.spice: PNP pair, unit sources and the complementary trim array."""
import argparse

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--diode", type=int, default=14, help="fixed diode-side devices")
parser.add_argument("--out", type=int, default=19, help="fixed output-side devices")
parser.add_argument("--fixed-w", type=float, default=2.34, help="fixed device width, um")
parser.add_argument("--fixed-l", type=float, default=0.95, help="fixed device length, um")
parser.add_argument("--legs", type=int, default=2, help="switched devices in each LSB")
parser.add_argument("--switch-w", type=float, default=0.75, help="switched unit width, um")
parser.add_argument("--switch-l", type=float, default=4.0, help="switched unit length, um")
parser.add_argument("--turn-diode", type=int, default=3, help="NMOS turnaround diode units")
parser.add_argument("--turn-out", type=int, default=2, help="NMOS turnaround output units")
args = parser.parse_args()
BITS = 6


def mos(name, d, g, s, b, kind, w, l, size):
    junction = round(0.29 * w, 4)
    perimeter = round(2 * (w + 0.29), 4)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 W={w:g} L={l:g} nf=1 "
            f"ad={junction} as={junction} pd={perimeter} ps={perimeter} $ {size}")


# Both sizes are held exactly, because the trim range is set by the ratio of their
# currents. The switched unit is the narrower one, and its narrow-width effect sets how
# its current falls against a fixed device's as temperature rises.
# A fixed device carries about 14 times the current of the W 0.82 um, L 8 um unit that
# the array was first built from. No single device follows that unit from 0 to 70 C at
# every corner (the closest drifts by 6%), so the switched unit is sized together with the
# fixed device. It has the gate area of the earlier W 0.6 um, L 5 um switched unit, so a
# carry sees the same mismatch, and the ratio of the pair stays within 2.5% of the earlier
# pair's from 0 to 70 C at all three corners.
UNIT = f"size w={args.fixed_w:g} l={args.fixed_l:g} | fixed device, about 14 old units, short for its current"
SWITCHED = f"size w={args.switch_w:g} l={args.switch_l:g} | switched unit, shaped by its narrow width"
lines = ["* PNP core with 6-bit complementary, temperature-shaped trim array",
         f"* typed out by core_gen.py (diode {args.diode}, out {args.out}, fixed W {args.fixed_w:g} "
         f"L {args.fixed_l:g}, {args.legs} per LSB, switched W {args.switch_w:g} L {args.switch_l:g}),",
         "* then sized by the gm/ID tool",
         ".subckt core VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VEA VEB",
         "",
         "* trim complements"]
for k in range(BITS):
    lines.append(mos(f"XINVP{k}", f"trim_bar{k}", f"TRIM{k}", "VDD", "VDD", "pfet", 0.42, 0.15,
                     "size w=0.42 l=0.15 | trim inverter"))
    lines.append(mos(f"XINVN{k}", f"trim_bar{k}", f"TRIM{k}", "VSS", "VSS", "nfet", 0.42, 0.15,
                     "size w=0.42 l=0.15 | trim inverter"))

lines += ["", "* array, fixed diode-side units"]
for i in range(args.diode):
    lines.append(mos(f"XAD{i}", "array_diode", "agate", "VDD", "VDD", "pfet", args.fixed_w, args.fixed_l, UNIT))
lines += ["", "* array, fixed output-side units"]
for i in range(args.out):
    lines.append(mos(f"XAO{i}", "array_out", "agate", "VDD", "VDD", "pfet", args.fixed_w, args.fixed_l, UNIT))
# Each LSB is two switched devices, with the fixed current doubled to match, so the
# unit mismatch seen at a carry is half the variance of a single device.
for k in range(BITS):
    lines += ["", f"* array, bit {k}"]
    for i in range(args.legs * 2 ** k):
        lines.append(mos(f"XAB{k}_{i}", f"bit{k}", "agate", "VDD", "VDD", "pfet",
                         args.switch_w, args.switch_l, SWITCHED))
    lines.append(mos(f"XSD{k}", f"bit{k}", f"TRIM{k}", "array_diode", "VDD", "pfet", 0.42, 0.15,
                     "size w=0.42 l=0.15 | to diode side while low"))
    lines.append(mos(f"XSO{k}", f"bit{k}", f"trim_bar{k}", "array_out", "VDD", "pfet", 0.42, 0.15,
                     "size w=0.42 l=0.15 | to output side while high"))

lines += ["",
          "* array diode and output cascodes",
          "* IREF leaves through RACAS, so the cascode gate sits about 0.28 V below the array gate",
          "* and the unit sources share it. The drop follows IREF, which spreads by a fifth over",
          "* mismatch, so every cascode is short and wide: its low VSG keeps the array and unit",
          "* sources saturated at the low end of IREF, where the trim range would otherwise shrink.",
          mos("XMC1", "agate", "IREF", "array_diode", "VDD", "pfet", 8, 0.5,
              "size w=8 l=0.5 | array diode cascode, low VSG for headroom"),
          "XRACAS agate IREF VSS sky130_fd_pr__res_high_po W=0.35 L=700",
          mos("XMC2", "ncas", "IREF", "array_out", "VDD", "pfet", 12, 0.5,
              "size w=12 l=0.5 | array output cascode, low VSG for headroom"),
          "",
          f"* NMOS turnaround, {args.turn_diode}:{args.turn_out}",
          "XRNCAS ncas ngate VSS sky130_fd_pr__res_high_po W=0.35 L=400",
          mos("XN1CAS", "ngate", "ncas", "nmid1", "VSS", "nfet", 3, 1,
              "size gmid=22 id=600n l=1 | turnaround cascode"),
          *[mos(f"XN1{x}", "nmid1", "ngate", "VSS", "VSS", "nfet", 0.58, 2,
                "size gmid=20 id=200n l=2 | turnaround diode") for x in "ABCDEFGHIJ"[:args.turn_diode]],
          mos("XN2CAS", "ugate", "ncas", "nmid2", "VSS", "nfet", 1.5, 1,
              "size gmid=22 id=400n l=1 | turnaround cascode"),
          *[mos(f"XN2{x}", "nmid2", "ngate", "VSS", "VSS", "nfet", 0.58, 2,
                "size gmid=20 id=200n l=2 | turnaround output") for x in "ABCDEFGHIJ"[:args.turn_out]],
          "",
          "* unit diode, a copy of a unit source",
          mos("XUD", "umid_diode", "ugate", "VDD", "VDD", "pfet", 14, 1,
              "size w=14 l=1 | unit diode, a copy of a unit source"),
          mos("XUDC", "ugate", "IREF", "umid_diode", "VDD", "pfet", 8, 0.5,
              "size w=8 l=0.5 | unit diode cascode, as the unit cascodes"),
          "",
          "* unit sources, QA first",
          "* They are wide enough to stay near weak inversion up to word 63, so a threshold",
          "* mismatch between QA's source and QB's eight gives a current ratio error that does",
          "* not change with the word. At gm/ID 17 the error grew with the current and moved",
          "* dVBE by a few tenths of a degree across the trim range."]
for i in range(9):
    out = "VEA" if i == 0 else "VEB"
    lines.append(mos(f"XU{i}", f"umid{i}", "ugate", "VDD", "VDD", "pfet", 14, 1,
                     "size w=14 l=1 | unit source, wide for a steady gm/ID"))
    lines.append(mos(f"XUC{i}", out, "IREF", f"umid{i}", "VDD", "pfet", 8, 0.5,
                     "size w=8 l=0.5 | unit cascode, low VSG for headroom"))

lines += ["",
          "* PNP pair, equal emitter areas, each split in two for the common centroid",
          "XQA1 VSS VSS VEA sky130_fd_pr__pnp_05v5_W3p40L3p40",
          "XQA2 VSS VSS VEA sky130_fd_pr__pnp_05v5_W3p40L3p40",
          "XQB1 VSS VSS VEB sky130_fd_pr__pnp_05v5_W3p40L3p40",
          "XQB2 VSS VSS VEB sky130_fd_pr__pnp_05v5_W3p40L3p40",
          ".ends core"]
print("\n".join(lines))
