"""Writes trim/steps_tt.csv, the array's DC ratio at every word, from ngspice on the extracted core."""

import argparse
import hashlib
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
NETLIST = "build/extracted/core.spice"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
TABLE = ROOT / "trim" / "steps_tt.csv"
TEMPERATURES = (25, 60)
WORDS = 64
SUPPLY = 1.8

sys.path.insert(0, str(ROOT))
from trim.procedure import ALPHA, ArraySteps, HEADER, format_steps  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

# The fixture follows benches/core.sp: bias, idle integrator and one OTA mirror
# device as the load, trim pins through 1k from their sources.
DECK = """* array steps of the extracted core, tt, {supply} V
.lib {models} tt
.include {netlist}
.include {root}/cells/bias.spice
.include {root}/cells/integrator.spice
.param vdd={supply} word=32
{bits}

Vbias vbias 0 {{vdd}}
Vcore vcore 0 {{vdd}}
Vint vint 0 {{vdd}}

Xbias vbias 0 iref vbn vcm bias
XC vcore 0 iref trim0 trim1 trim2 trim3 trim4 trim5 vea veb core
{trim_sources}
XI vint 0 vea veb vcm vcm vcm 0 0 0 0 0 0 integrator
XMOTA vcm vbn 0 0 sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6

.include {root}/benches/bias_nodesets.inc
.nodeset v(iref)=0.69 v(xc.agate)={{vdd-0.83}} v(xc.ugate)={{vdd-0.92}}
.nodeset v(xc.ngate)=0.59 v(xc.ncas)=0.78 v(vea)=0.63 v(veb)=0.69

* Without a shunt Newton fails at 60 C and word 10, from the nodesets or from
* word 9, and the transient-op fallback settles on a false point (VBE 0.43 V).
* 1e14 ohm on every node fixes that and moves no word by more than 1e-4 C at 25 C.
* Every op starts cold after a reset, which drops the options, so they are set again.
.control
set num_threads=1
set numdgt=12
foreach temperature {temperatures}
  let word = 0
  while word lt {words}
    alterparam word = $&word
    reset
    option temp = $temperature
    option reltol=1e-7 vntol=1e-9 rshunt=1e14
    op
    echo "point $temperature $&word"
    print v(vea) v(veb)
    destroy
    setplot const
    let word = word + 1
  end
end
.endc
.end
"""


def trim_sources():
    lines = []
    for bit in range(6):
        lines.append(f"Vtrim{bit} trim{bit}_src 0 {{vdd*bit{bit}}}")
        lines.append(f"Rtrim{bit} trim{bit}_src trim{bit} 1k")
    return "\n".join(lines)


def bit_params():
    return "\n".join(f".param bit{bit}={{floor(word/{2 ** bit})-2*floor(word/{2 ** (bit + 1)})}}"
                      for bit in range(6))


def deck(root, models, supply=SUPPLY):
    return DECK.format(supply=supply, models=models, netlist=root / NETLIST, root=root,
                       bits=bit_params(), trim_sources=trim_sources(),
                       temperatures=" ".join(str(t) for t in TEMPERATURES), words=WORDS)


def parse(log):
    """Ratio at each (temperature, word) from the log, every point exactly once and converged."""
    points = {}
    notes = []
    current = None
    voltages = {}
    for line in log.splitlines():
        fields = line.split()
        if "stepping failed" in line or "Transient op" in line or "rror" in line:
            notes.append(line.strip())
        if fields[:1] == ["point"]:
            if len(fields) != 3:
                raise ValueError(f"garbled point line: {line!r}")
            current = (round(float(fields[1])), round(float(fields[2])))
            if notes:
                raise ValueError(f"op at {current} did not converge cleanly: {notes[0]}")
            voltages = {}
        elif current is not None and len(fields) == 3 and fields[1] == "=" and fields[0] in ("v(vea)", "v(veb)"):
            voltages[fields[0]] = float(fields[2])
            if len(voltages) == 2:
                vbe = voltages["v(vea)"]
                dvbe = voltages["v(veb)"] - vbe
                if not (0.3 < vbe < 1.0 and 0.02 < dvbe < 0.1):
                    raise ValueError(f"operating point out of range at {current}: VBE {vbe}, dVBE {dvbe}")
                if current in points:
                    raise ValueError(f"point {current} read twice")
                points[current] = ALPHA * dvbe / (vbe + ALPHA * dvbe)
                current = None
    if notes:
        raise ValueError(f"ngspice reported: {notes[0]}")
    missing = [(t, w) for t in TEMPERATURES for w in range(WORDS) if (t, w) not in points]
    if missing:
        raise ValueError(f"{len(missing)} points missing from the ngspice log, first {missing[0]}")
    steps = ArraySteps(mu_25=tuple(points[(25, w)] for w in range(WORDS)),
                       mu_60=tuple(points[(60, w)] for w in range(WORDS)))
    check_smooth(steps)
    return steps


def check_smooth(steps, limit=2e-5):
    """Refuses a table with a kink, the mark of an op that settled on a false point."""
    for name in ("mu_25", "mu_60"):
        kinks = np.abs(np.diff(np.asarray(getattr(steps, name)), 2))
        if kinks.max() > limit:
            word = int(np.argmax(kinks)) + 1
            raise ValueError(f"{name} bends by {kinks.max():.2e} at word {word}, over {limit:.0e}")


def extract_if_missing(core):
    netlist = ROOT / NETLIST
    if netlist.exists():
        return
    subprocess.run(["taskset", "-c", core, "signoff", "extract", "signoff/core.toml", "core"],
                   cwd=ROOT, check=True)
    if not netlist.exists():
        raise SystemExit(f"signoff extract did not write {NETLIST}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", default="5", help="CPU to pin ngspice to")
    parser.add_argument("--out", type=Path, default=TABLE)
    parser.add_argument("--keep", type=Path, help="folder to keep the deck and log in")
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    models = Path(pdk) / MODELS
    if not models.exists():
        raise SystemExit(f"no model library at {models}")
    extract_if_missing(args.core)

    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="steps_", dir="/tmp") as scratch:
        work = args.keep or Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        (work / ".spiceinit").write_text(SPICEINIT)
        (work / "steps.sp").write_text(deck(ROOT, models))
        run = subprocess.run(["taskset", "-c", args.core, "stdbuf", "-oL", "ngspice", "-b", "steps.sp"],
                             cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (work / "steps.log").write_text(run.stdout)
        if run.returncode != 0:
            raise SystemExit(f"ngspice failed ({run.returncode}), log in {work / 'steps.log'}")
        try:
            steps = parse(run.stdout)
        except ValueError as error:
            raise SystemExit(f"{error}, log in {work / 'steps.log'}") from None
    elapsed = time.monotonic() - start

    digest = hashlib.sha256((ROOT / NETLIST).read_bytes()).hexdigest()[:12]
    source = (f"{HEADER} from {NETLIST} (sha256 {digest}) with $PDK_ROOT/{MODELS} "
              f"section tt at {SUPPLY} V, alpha {ALPHA:g}")
    args.out.write_text(format_steps(steps, source))
    print(f"wrote {args.out} in {elapsed:.1f} s")


if __name__ == "__main__":
    main()
