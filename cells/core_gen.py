#!/usr/bin/env python3
"""Types out cells/core.spice: PNP pair, unit sources and the complementary trim array."""
import sys

A = int(sys.argv[1]) if len(sys.argv) > 1 else 87    # diode-side units at word 0
B = int(sys.argv[2]) if len(sys.argv) > 2 else 37    # output-side units at word 0
BITS = 6


def mos(name, d, g, s, b, kind, w, l, size):
    junction = round(0.29 * w, 4)
    perimeter = round(2 * (w + 0.29), 4)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 W={w} L={l} nf=1 "
            f"ad={junction} as={junction} pd={perimeter} ps={perimeter} $ {size}")


UNIT = "size gmid=17 id=7.3n l=8 | array unit, weak inversion"
lines = ["* PNP core with 6-bit complementary trim array",
         "* typed out by core_gen.py (A = %d, B = %d), then sized by the gm/ID tool" % (A, B),
         ".subckt core VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VEA VEB",
         "",
         "* trim complements"]
for k in range(BITS):
    lines.append(mos(f"XINVP{k}", f"trim_bar{k}", f"TRIM{k}", "VDD", "VDD", "pfet", 0.42, 0.15,
                     "size w=0.42 l=0.15 | trim inverter"))
    lines.append(mos(f"XINVN{k}", f"trim_bar{k}", f"TRIM{k}", "VSS", "VSS", "nfet", 0.42, 0.15,
                     "size w=0.42 l=0.15 | trim inverter"))

lines += ["", "* array, fixed diode-side units"]
for i in range(A - (2 ** BITS - 1)):
    lines.append(mos(f"XAD{i}", "array_diode", "agate", "VDD", "VDD", "pfet", 0.82, 8, UNIT))
lines += ["", "* array, fixed output-side units"]
for i in range(B):
    lines.append(mos(f"XAO{i}", "array_out", "agate", "VDD", "VDD", "pfet", 0.82, 8, UNIT))
for k in range(BITS):
    lines += ["", f"* array, bit {k}"]
    for i in range(2 ** k):
        lines.append(mos(f"XAB{k}_{i}", f"bit{k}", "agate", "VDD", "VDD", "pfet", 0.82, 8, UNIT))
    lines.append(mos(f"XSD{k}", f"bit{k}", f"TRIM{k}", "array_diode", "VDD", "pfet", 0.42, 0.15,
                     "size w=0.42 l=0.15 | to diode side while low"))
    lines.append(mos(f"XSO{k}", f"bit{k}", f"trim_bar{k}", "array_out", "VDD", "pfet", 0.42, 0.15,
                     "size w=0.42 l=0.15 | to output side while high"))

lines += ["",
          "* array diode and output cascodes",
          "* IREF leaves through RACAS, so the cascode gate sits a fixed 0.28 V below the array gate",
          "* and the unit sources share it.",
          mos("XMC1", "agate", "IREF", "array_diode", "VDD", "pfet", 4, 1,
              "size gmid=17 id=400n l=1 | array diode cascode"),
          "XRACAS agate IREF VSS sky130_fd_pr__res_high_po W=0.35 L=700",
          mos("XMC2", "ncas", "IREF", "array_out", "VDD", "pfet", 4, 1,
              "size gmid=17 id=500n l=1 | array output cascode"),
          "",
          "* NMOS turnaround, 5:4",
          "XRNCAS ncas ngate VSS sky130_fd_pr__res_high_po W=0.35 L=400",
          mos("XN1CAS", "ngate", "ncas", "nmid1", "VSS", "nfet", 3, 1,
              "size gmid=22 id=500n l=1 | turnaround cascode"),
          *[mos(f"XN1{x}", "nmid1", "ngate", "VSS", "VSS", "nfet", 0.58, 2,
                "size gmid=20 id=100n l=2 | turnaround diode") for x in "ABCDE"],
          mos("XN2CAS", "ugate", "ncas", "nmid2", "VSS", "nfet", 1.5, 1,
              "size gmid=22 id=400n l=1 | turnaround cascode"),
          *[mos(f"XN2{x}", "nmid2", "ngate", "VSS", "VSS", "nfet", 0.58, 2,
                "size gmid=20 id=100n l=2 | turnaround output") for x in "ABCD"],
          "",
          "* unit diode, a copy of a unit source",
          mos("XUD", "umid_diode", "ugate", "VDD", "VDD", "pfet", 9.4, 2,
              "size gmid=17 id=400n l=2 | unit diode"),
          mos("XUDC", "ugate", "IREF", "umid_diode", "VDD", "pfet", 4, 1,
              "size gmid=17 id=400n l=1 | unit diode cascode"),
          "",
          "* unit sources, QA first"]
for i in range(9):
    out = "VEA" if i == 0 else "VEB"
    lines.append(mos(f"XU{i}", f"umid{i}", "ugate", "VDD", "VDD", "pfet", 9.4, 2,
                     "size gmid=17 id=400n l=2 | unit source"))
    lines.append(mos(f"XUC{i}", out, "IREF", f"umid{i}", "VDD", "pfet", 4, 1,
                     "size gmid=17 id=400n l=1 | unit cascode"))

lines += ["",
          "* PNP pair, equal emitter areas",
          "XQA VSS VSS VEA sky130_fd_pr__pnp_05v5_W3p40L3p40",
          "XQB VSS VSS VEB sky130_fd_pr__pnp_05v5_W3p40L3p40",
          "",
          "* wire loads",
          "CW1 VEA VSS 20f $ wire estimate",
          "CW2 VEB VSS 20f $ wire estimate",
          "CW3 agate VSS 20f $ wire estimate",
          "CW4 ugate VSS 10f $ wire estimate",
          "CW5 IREF VSS 10f $ wire estimate",
          ".ends core"]
print("\n".join(lines))
