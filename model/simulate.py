"""Block simulations of one part: decks, ngspice runs and their results."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from charge_stream import bitstream, pwl  # noqa: E402

from . import core  # noqa: E402
from .core import ALPHA  # noqa: E402

PERIOD = 1e-6
HALF = 3                       # cycles in each chop state of a charge run, the first not read
STREAM_RATIO = 0.52            # 1, 0, 1, 0, 1, 0: each state reads a packet of either branch
NOMINAL_VDD = 1.8
UNITS_ON_PLATE = 13            # Cu and alpha Cu share the right plate
CINT_UNITS = 8


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    temperature_c: float
    vdd: float = NOMINAL_VDD
    word: int = 32

    @property
    def tag(self):
        return f"t{self.temperature_c:g}_v{self.vdd:g}_w{self.word}".replace(".", "p").replace("-", "m")


@dataclass
class OperatingPoint:
    point: Point
    vea: float
    veb: float
    core_current: float

    @property
    def dvbe(self):
        return self.veb - self.vea

    @property
    def ratio(self):
        return core.ratio(self.vea, self.dvbe)


@dataclass
class ChargeRun:
    point: Point
    mu_dc: float               # the core's ratio at the run's own first point
    mu_chop: tuple             # delivered ratio in CHOP = 0 and CHOP = 1
    offset_v: float
    out_swing_v: float

    @property
    def error(self):
        return tuple(mu - self.mu_dc for mu in self.mu_chop)


@dataclass
class NoiseRun:
    name: str
    frequency: np.ndarray
    output_psd: np.ndarray     # V^2/Hz
    input_psd: np.ndarray      # V^2/Hz, referred to the run's input source
    total_output: float        # V rms, integrated by ngspice over the run's span
    sources: dict = field(default_factory=dict)      # instance path -> its own output PSD

    def share(self, prefix):
        """Output PSD of the sources whose instance path starts with prefix."""
        parts = [psd for path, psd in self.sources.items() if path.startswith(prefix)]
        if not parts:
            raise SimulationError(f"noise run {self.name}: no source under {prefix}")
        return np.sum(parts, axis=0)


@dataclass
class Results:
    ops: dict = field(default_factory=dict)          # Point -> OperatingPoint
    charge: dict = field(default_factory=dict)       # Point -> ChargeRun
    noise: dict = field(default_factory=dict)        # name -> NoiseRun
    values: dict = field(default_factory=dict)       # scalar reads (capacitors, resistor check)
    seconds: float = 0.0


def bits(word):
    if not 0 <= word <= 63:
        raise ValueError(f"trim word {word} outside 0..63")
    return [(word >> bit) & 1 for bit in range(6)]


# Deck of the part

def charge_stream(half=HALF):
    """BS of a charge run, the reset cycle's preset first. Each chop state's ratio is read from
    its packets after the first, and those must hold a one and a zero, so that the VBE and the
    dVBE branch both enter the charge error."""
    stream = [1] + bitstream(STREAM_RATIO, 2 * half)
    for first in (1, half + 1):
        read = set(stream[first + 1:first + half])
        if read != {0, 1}:
            raise SimulationError(f"the charge run's stream {stream} reads only "
                                  f"{'VBE' if read == {1} else 'dVBE'} packets in a chop state")
    return stream


def part_circuit(header, netlist, loop=True):
    """The loop's blocks of one part. Every run of a part must use this text, since the kit
    draws mismatch in the order the instances are read. Without the loop, the text stops
    short of the OTA and the comparator, which come last and do not load VEA or VEB. The
    bias, the core and the integrator then draw the same values, and at 1.8 V the operating
    point converges without gmin stepping, in a tenth of the time."""
    stream = charge_stream()
    chop = [0] * (HALF + 1) + [1] * HALF
    lines = [
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, the core on its own so its current can be read",
        f"Vdda vdda 0 {NOMINAL_VDD}",
        f"Vcore vcore 0 {NOMINAL_VDD} ac 1",
        "",
        "* blocks of the loop, the comparator as load",
        "Xbias vdda 0 iref vbn vcm bias",
        "Xcore vcore 0 iref trim0 trim1 trim2 trim3 trim4 trim5 vea veb core",
        "Xphases vdda 0 clk ph1 ph1d ph2 ph2d cmp phases",
        "Xint vdda 0 vea veb vcm sum out ph1 ph1d ph2 ph2d bs rst integrator",
    ]
    if loop:
        lines += ["Xota vdda 0 vcm_ota sum out vbn chop ota",
                  "Xcmp vdda 0 out vcm cmp rst bsload comparator"]
    lines += [
        "Vnoise_in vcm_ota vcm 0 ac 1",
        "",
        "* drive levels scaled by the supply, so alter moves them together",
    ]
    for bit in range(6):
        lines += [f"Vbit{bit} bit{bit} 0 0",
                  f"Btrim{bit} trimsrc{bit} 0 V=v(vcore)*v(bit{bit})",
                  f"Rtrim{bit} trimsrc{bit} trim{bit} 10k"]
    lines += [
        "Vclk_level clk_level 0 pulse(0 1 0.5u 5n 5n 0.49u 1u)",
        "Bclk clksrc 0 V=v(vdda)*v(clk_level)",
        "Rclk clksrc clk 1k",
        pwl("bs", stream, 0, PERIOD, 30e-9, 5e-9).strip(),
        "Bbs bssrc 0 V=v(vdda)*v(bs_level)",
        "Rbs bssrc bs 10k",
        pwl("chop", chop, 0, PERIOD, 100e-9, 5e-9).strip(),
        "Bchop chopsrc 0 V=v(vdda)*v(chop_level)",
        "Rchop chopsrc chop 10k",
        "Vrst_level rst_level 0 pwl(0 1 0.95u 1 0.955u 0)",
        "Brst rstsrc 0 V=v(vdda)*v(rst_level)",
        "Rrst rstsrc rst 10k",
        "",
        f".include {ROOT}/benches/bias_nodesets.inc",
        ".nodeset v(iref)=0.69 v(xcore.agate)={vdd-0.83} v(xcore.ugate)={vdd-0.92}",
        ".nodeset v(xcore.ngate)=0.59 v(xcore.ncas)=0.78 v(vea)=0.63 v(veb)=0.69",
        ".option method=gear",
    ]
    return "\n".join(lines) + "\n"


def set_point(point):
    lines = [f"option temp = {point.temperature_c:g}",
             f"alter vdda dc = {point.vdd:g}",
             f"alter vcore dc = {point.vdd:g}"]
    lines += [f"alter vbit{bit} dc = {level}" for bit, level in enumerate(bits(point.word))]
    return lines


def op_lines(point, folder):
    # A failed op leaves the plot of the one before, so each op's plot name is echoed
    # and checked for reuse.
    return set_point(point) + [
        "option reltol=1e-7 vntol=1e-9",
        "op",
        f"echo \"op {point.tag} $curplot\"",
        f"wrdata {folder}/op_{point.tag}.txt v(vea) v(veb) i(vcore)",
    ]


def charge_lines(point, folder):
    stop = (2 * HALF + 1) * PERIOD + 50e-9
    return set_point(point) + [
        "option reltol=1e-3 vntol=1e-6",
        f"tran 0.25n {stop:.4g} 0 5n",
        f"echo \"tran {point.tag} $curplot\"",
        f"wrdata {folder}/tran_{point.tag}.txt v(vea) v(veb) v(vcm) v(sum) v(out) v(ph2) v(bs) v(chop) v(vdda)",
    ]


def noise_lines(name, output, source, point, folder, sources=True, probes=()):
    # With sources, every source's own contribution is kept (one point a summary) and the
    # noise plot is written whole, so the OTA's devices can be told from the rest.
    probe = [f"wrdata {folder}/op_{name}.txt " + " ".join(probes)] if probes else []
    return set_point(point) + [
        "option reltol=1e-5 vntol=1e-8",
        "op",
    ] + probe + [
        f"noise v({output}) {source} dec 10 1 10g" + (" 1" if sources else ""),
        f"echo \"noise {name} $curplot\"",
        f"wrdata {folder}/noise_{name}_total.txt onoise_total",
        "setplot previous",
        "set filetype=ascii",
        f"write {folder}/noise_{name}.raw",
    ]


# SUM's DC path in the integrating phase. It follows every kit instance, so the mismatch
# draws stay those of the part. 1 Gohm keeps the junction leakage at SUM from moving OUT
# (1 Tohm left OUT at the rail), and its own noise is read from the run.
DC_PATH = "Rdc_path sum out 1e9\n"
INTEGRATING_PROBES = ("v(ph2)", "v(ph1)", "v(rst)", "v(bs)", "v(xint.rp)", "v(sum)", "v(out)")


def integrating_lines(name, point, folder):
    """.noise at SUM with the loop held in PH2 of a one on the VBE branch: the right plate's
    13 units on SUM, Cint to OUT and the comparator on OUT. RST is off, so the OTA sees the
    integrating phase's feedback and load and not unity gain through the reset switch."""
    return ["alter vclk_level dc = 1", "alter vrst_level dc = 0"] + \
        noise_lines(name, "sum", "vnoise_in", point, folder, probes=INTEGRATING_PROBES)


RESISTOR_CHECK = """* res_high_po alone, to see that it makes thermal noise in .noise
.include {header}
Ires_check 0 res_check 1u ac 1
Xres_check res_check 0 0 sky130_fd_pr__res_high_po W=0.35 L=100
"""


def resistor_lines(folder, temperature_c):
    return [
        f"option temp = {temperature_c:g}",
        "op",
        f"echo \"op resistor $curplot\"",
        f"wrdata {folder}/op_resistor.txt v(res_check)",
        "noise v(res_check) ires_check lin 3 1k 3k",
        f"echo \"noise resistor $curplot\"",
        "setplot previous",
        f"wrdata {folder}/noise_resistor.txt onoise_spectrum",
    ]


def capacitor_lines(folder):
    units = ["xint.xca"] + [f"xint.xcb{k}" for k in range(1, 13)]
    names = " ".join(f"@c.{unit}.c1[capacitance]" for unit in units)
    return [f"echo \"caps {names}\"", f"print {names} > {folder}/capacitors.txt"]


# Running and reading

SCALAR = re.compile(r"^\s*(\S+)\s*=\s*(\S+)")


def start_up_file():
    """signoff's .spiceinit, which sets what every deck bench runs with (ngbehavior=hsa among
    others). The kit's mismatch draws depend on it."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    path = Path(folder, ".spiceinit") if folder else None
    if path is None or not path.is_file():
        raise SimulationError("signoff's .spiceinit was not found (SPICE_USERINIT_DIR); run the bench through signoff")
    return path.read_text()


def run_ngspice(deck_path, timeout=900):
    """Runs a deck in its own folder and returns its log. The start-up file goes beside the
    deck, where ngspice reads it first, so a hand run in that folder draws the same part."""
    deck_path = Path(deck_path)
    folder = deck_path.parent
    Path(folder, ".spiceinit").write_text(start_up_file())
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    Path(folder, deck_path.stem + ".log").write_text(log)
    fatal = [line for line in log.splitlines()
             if re.search(r"\berror\b|timestep too small|no such vector|"
                          r"doAnalyses|simulation\(s\) aborted|cannot", line, re.IGNORECASE)]
    if result.returncode != 0 or fatal:
        raise SimulationError(f"{deck_path.name}: ngspice failed: " + "; ".join(fatal[:5] or [f"exit {result.returncode}"]))
    return log


def check_plots(log, expected):
    """Each analysis must have opened a plot of its own. A failed one leaves the plot of the
    analysis before it."""
    seen = {}
    previous = None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("op", "tran", "noise"):
            if words[2] == "const" or words[2] == previous:
                raise SimulationError(f"{words[0]} at {words[1]} failed and left the plot of the one before")
            seen[(words[0], words[1])] = words[2]
            previous = words[2]
    missing = [key for key in expected if key not in seen]
    if missing:
        raise SimulationError(f"analyses without a result: {missing}")


def read_columns(path, count):
    """wrdata text with a single scale column and `count` vectors."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} cannot be read: {error}") from error
    if data.shape[0] == 0 or data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds {data.shape} values, not {count} finite vectors")
    return data


def read_op(path, point):
    row = read_columns(path, 3)[0]
    op = OperatingPoint(point, vea=row[1], veb=row[2], core_current=-row[3])
    if not (0.3 < op.vea < 1.0 and 0.02 < op.dvbe < 0.1 and op.core_current > 0):
        raise SimulationError(f"operating point at {point} out of range: VEA {op.vea:.4f} V, "
                              f"dVBE {op.dvbe * 1e3:.2f} mV, core {op.core_current * 1e6:.3f} uA")
    return op


def crossing(time, signal, level, start, falling=True):
    """First time after `start` where the signal crosses `level` in the given direction."""
    above = signal > level
    edges = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    edges = edges[time[edges + 1] > start]
    if edges.size == 0:
        raise SimulationError(f"no {'falling' if falling else 'rising'} edge after {start * 1e6:.2f} us")
    k = edges[0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def delivered_ratios(time, vea, veb, summing, out, ph2, bs, chop, vdd, alpha=ALPHA, half=HALF):
    """The charge bench's reads: ratio of each chop state from its ones and the residue
    V(OUT) - V(SUM) just after PH2 of cycles 1, half, half + 1 and 2 half."""
    at = lambda signal, when: float(np.interp(when, time, signal))
    vref = vea[0] + alpha * (veb[0] - vea[0])
    mu_dc = alpha * (veb[0] - vea[0]) / vref
    level = vdd / 2

    marks = [1, half, half + 1, 2 * half]
    residue, sum_read = [], []
    for mark in marks:
        read = crossing(time, ph2, level, (mark + 0.75) * PERIOD) + 5e-9
        residue.append(at(out, read) - at(summing, read))
        sum_read.append(at(summing, read))

    turn = (half + 1) * PERIOD
    if not (at(chop, turn + 50e-9) < level < at(chop, turn + 300e-9)):
        raise SimulationError("CHOP did not turn at the middle")

    ones = [0, 0]
    for k in range(1, 2 * half + 1):
        if at(bs, k * PERIOD + 200e-9) > level:
            if marks[0] < k <= marks[1]:
                ones[0] += 1
            if marks[2] < k <= marks[3]:
                ones[1] += 1

    window = (time >= PERIOD) & (time <= (2 * half + 1) * PERIOD)
    swing = float(np.max(out[window]) - np.min(out[window]))
    if swing > 0.6:
        raise SimulationError(f"OUT swung {swing:.3f} V, over 0.6 V")

    cycles = half - 1
    mu_chop = (
        (ones[0] - CINT_UNITS * (residue[1] - residue[0]) / vref) / cycles,
        (ones[1] - CINT_UNITS * (residue[3] - residue[2]) / vref) / cycles,
    )
    return mu_dc, mu_chop, (sum_read[3] - sum_read[1]) / 2, swing


def read_charge(path, point):
    data = read_columns(path, 9)
    time, vea, veb, _vcm, summing, out, ph2, bs, chop, vdd = data.T
    mu_dc, mu_chop, offset, swing = delivered_ratios(time, vea, veb, summing, out, ph2, bs, chop, vdd[0])
    return ChargeRun(point, mu_dc, mu_chop, offset, swing)


def read_raw(path):
    """Names and values of an ASCII raw file with real vectors."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = np.array([float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()])
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path.name} cannot be read: {error}") from error
    if values.size != count * points or not np.all(np.isfinite(values)):
        raise SimulationError(f"{path.name} holds {values.size} values, not {count} x {points}")
    return dict(zip(names, values.reshape(points, count).T))


def source_totals(vectors):
    """Each noise source's own output density (V/sqrt(Hz)) by instance path. ngspice adds
    each device's parts (1/f, channel, gate and resistances) as vectors named after the
    device with a suffix, so a vector whose name extends another's is a part and is left out."""
    names = {name for name in vectors
             if name.startswith("onoise") and name not in ("onoise_spectrum", "onoise_total")}
    totals = {}
    for name in names:
        cuts = [k for k, char in enumerate(name) if char in "._"]
        if any(name[:k] in names for k in cuts):
            continue
        kind, dot, path = name.partition(".")
        if not dot:
            path = name[len("onoise_"):]
        elif kind == "onoise" and path.startswith("m."):
            path = path[2:]
        totals[path] = vectors[name]
    return totals


def read_integrating_op(path, vdd):
    """The integrating run's operating point must be PH2 of a one with RST open, the right
    plate on SUM and OUT inside its range."""
    ph2, ph1, rst, bs, plate, summing, out = read_columns(path, len(INTEGRATING_PROBES))[0, 1:]
    level = vdd / 2
    if not (ph2 > level and ph1 < level and rst < level and bs > level):
        raise SimulationError(f"integrating noise run not held in PH2 with RST open: PH2 {ph2:.2f} V, "
                              f"PH1 {ph1:.2f} V, RST {rst:.2f} V, BS {bs:.2f} V")
    if abs(plate - summing) > 1e-3 or not 0.15 < out < vdd - 0.3:
        raise SimulationError(f"integrating noise run: right plate {plate:.4f} V against SUM {summing:.4f} V, "
                              f"OUT {out:.3f} V")


def read_noise(folder, name):
    vectors = read_raw(Path(folder, f"noise_{name}.raw"))
    total = read_columns(Path(folder, f"noise_{name}_total.txt"), 1)
    try:
        frequency = vectors["frequency"]
        output = vectors["onoise_spectrum"] ** 2
        referred = vectors["inoise_spectrum"] ** 2
    except KeyError as missing:
        raise SimulationError(f"noise run {name} lacks {missing}") from None
    if np.any(output <= 0) or np.any(frequency <= 0):
        raise SimulationError(f"noise run {name} gave no positive spectrum")
    sources = {path: density ** 2 for path, density in source_totals(vectors).items()}
    if sources and np.any(np.abs(np.sum(list(sources.values()), axis=0) / output - 1) > 0.02):
        raise SimulationError(f"noise run {name}: the sources do not add up to the output noise")
    return NoiseRun(name, frequency, output, referred, float(total[0, 1]), sources)


def read_capacitors(path):
    text = Path(path).read_text() if Path(path).exists() else ""
    values = [float(match.group(2)) for match in map(SCALAR.match, text.splitlines()) if match]
    if len(values) != UNITS_ON_PLATE or not all(1e-15 < value < 1e-13 for value in values):
        raise SimulationError(f"capacitors not read: {values}")
    return values


def read_resistor_check(folder, temperature_c):
    voltage = read_columns(Path(folder, "op_resistor.txt"), 1)[0, 1]
    density = read_columns(Path(folder, "noise_resistor.txt"), 1)[:, 1]
    resistance = voltage / 1e-6
    thermal = 4 * 1.380649e-23 * (temperature_c + 273.15) * resistance
    return float(np.mean(density ** 2) / thermal)


# The two runs of a part

def write_deck(folder, name, circuit, control):
    deck = Path(folder, f"{name}.sp")
    deck.write_text(f"* model: {name}\n{circuit}\n.control\nset num_threads=1\nset wr_singlescale\n"
                    f"set wr_vecnames\n" + "\n".join(control) + "\nquit\n.endc\n.end\n")
    return deck


def simulate_dc(folder, header, netlist, op_points, name):
    """Operating points of one part, and its right plate's capacitors, without the loop."""
    control, expected = [], []
    for point in op_points:
        control += op_lines(point, folder)
        expected.append(("op", point.tag))
    control += capacitor_lines(folder)
    deck = write_deck(folder, name, part_circuit(header, netlist, loop=False), control)
    check_plots(run_ngspice(deck), expected)
    ops = {point: read_op(folder / f"op_{point.tag}.txt", point) for point in op_points}
    return ops, read_capacitors(folder / "capacitors.txt")


def same_part(ops, charge):
    """Each charge run starts from the operating point of the loop at its own point. Where
    that point was also run without the loop, the two ratios must agree, or the runs drew
    different parts."""
    for point, run in charge.items():
        if point in ops:
            if abs(ops[point].ratio - run.mu_dc) > 1e-5:
                raise SimulationError(f"the charge run at {point.tag} starts from another part: ratio "
                                      f"{run.mu_dc:.7f} in the loop, {ops[point].ratio:.7f} without it")


def simulate_blocks(folder, header, netlist, op_points, charge_points):
    """DC operating points and charge runs of one part."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = Results()
    results.ops, results.values["capacitors"] = simulate_dc(folder, header, netlist, op_points, "dc")

    if charge_points:
        control = ["save v(vea) v(veb) v(vcm) v(sum) v(out) v(ph2) v(bs) v(chop) v(vdda)"]
        for point in charge_points:
            control += charge_lines(point, folder)
        deck = write_deck(folder, "blocks", part_circuit(header, netlist), control)
        check_plots(run_ngspice(deck), [("tran", point.tag) for point in charge_points])
        for point in charge_points:
            results.charge[point] = read_charge(folder / f"tran_{point.tag}.txt", point)
        same_part(results.ops, results.charge)
    return results


def simulate_words(folder, header, netlist, op_points, noise_point=None):
    """DC at further words, and the noise runs, on the same part."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = Results()
    results.ops, _ = simulate_dc(folder, header, netlist, op_points, "words")
    if noise_point is None:
        return results

    control = noise_lines("core_vea", "vea", "vcore", noise_point, folder)
    control += noise_lines("core_dvbe", "veb,vea", "vcore", noise_point, folder, sources=False)
    control += integrating_lines("ota", noise_point, folder)
    deck = write_deck(folder, "noise", part_circuit(header, netlist) + DC_PATH, control)
    check_plots(run_ngspice(deck), [("noise", "core_vea"), ("noise", "core_dvbe"), ("noise", "ota")])
    deck = write_deck(folder, "resistor", RESISTOR_CHECK.format(header=header),
                      resistor_lines(folder, noise_point.temperature_c))
    check_plots(run_ngspice(deck), [("op", "resistor"), ("noise", "resistor")])

    # The raw files with every source run to 16 MB each, so they go once read.
    read_integrating_op(folder / "op_ota.txt", noise_point.vdd)
    for name in ("core_vea", "core_dvbe", "ota"):
        results.noise[name] = read_noise(folder, name)
        Path(folder, f"noise_{name}.raw").unlink()
    results.values["resistor_noise_ratio"] = read_resistor_check(folder, noise_point.temperature_c)
    return results


def signoff_inputs():
    """Header, netlist and folder of a command bench run."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run the bench through signoff") from None
