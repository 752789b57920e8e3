"""Runs a bench's own .control block on synthetic waveforms with known answers."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    return text[start + 1:end + len("\n.endc")]


def pwl(points):
    """PWL text from (time, value) pairs, dropping repeated times."""
    words = []
    last = None
    for time, value in points:
        if last is not None and time <= last:
            time = last + 1e-12
        words.append(f"{time:.12g} {value:.9g}")
        last = time
    return "pwl(" + " ".join(words) + ")"


def run_deck(tmp_path, circuit, control):
    deck = tmp_path / "synthetic.sp"
    deck.write_text("* synthetic waveforms\n" + circuit + "\n" + control + "\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return result.returncode, figures, result.stdout + result.stderr


def unsolvable(condition):
    """Netlist lines that leave no solution while `condition` holds, so the analysis fails there.

    KCL at the node reads v/1G + 1u*(1 + v^2) = 0, which has no real root.
    """
    return ["Rstuck stuck 0 1e9",
            f"Bstuck stuck 0 I=(({condition}) ? 1 : 0)*(1e-6 + 1e-6*v(stuck)*v(stuck))"]


def netlist(lines, leave_out=(), stuck=None):
    """Joins synthetic netlist lines, less the named elements, with an optional failing node."""
    if stuck:
        lines = lines + unsolvable(stuck)
    return "\n".join(line for line in lines if line.split()[0] not in leave_out)
