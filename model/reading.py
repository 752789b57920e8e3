"""Readings of a trimmed part against the true temperature."""

import numpy as np

from .loop import LENGTHS

SPAN = np.arange(0.0, 71.0, 1.0)      # 0 to 70 C in 1 C steps
FIRST_INSERTION = 25.0
SECOND_INSERTION = 60.0


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


def envelope(curves):
    """The error of largest magnitude at each temperature, with its sign."""
    stack = np.vstack(curves)
    return stack[np.argmax(np.abs(stack), axis=0), np.arange(stack.shape[1])]


def reading_error(part, word, a, b, vdd=1.8, cycles=8192, span=SPAN):
    """T = a code/N + b less the true temperature, quantisation included."""
    codes = part.code(span, cycles, word, vdd)
    return a * codes / cycles + b - span


def curvature_error(part, word, vdd=1.8, span=SPAN):
    """Error of the straight line through the exact delivered ratio at the two insertions,
    read with the exact ratio: what the map T = A mu + B itself leaves."""
    first, second = part.mu_eff(np.array([FIRST_INSERTION, SECOND_INSERTION]), word, vdd)
    a = (SECOND_INSERTION - FIRST_INSERTION) / (second - first)
    b = FIRST_INSERTION - a * first
    return a * part.mu_eff(span, word, vdd) + b - span


def insertions(part, procedure, cycles, first_error, second_error, word=32, vdd=1.8):
    """The two trim reads at the nominal word, each with the die temperature as the tester
    believes it."""
    if cycles not in LENGTHS:
        raise ValueError(f"{cycles} cycles is not a conversion length")
    reads = []
    for temperature, error in ((FIRST_INSERTION, first_error), (SECOND_INSERTION, second_error)):
        code = part.code(temperature, cycles, word, vdd)
        reads.append(procedure.Insertion(code=int(code), cycles=cycles, temperature_c=temperature + error))
    return reads
