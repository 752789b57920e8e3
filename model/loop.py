"""The chopped first-order incremental loop, decision by decision as the counter counts."""

import numpy as np

LENGTHS = (8192, 2048, 512, 128)


def conversion(mu_chop0, mu_chop1, cycles):
    """Codes of conversions at the delivered ratios of the two chop states (arrays of equal
    shape, one conversion each).

    The integrator starts shorted. The first decision is the latch's preset one, every
    later one is a one while the integrated charge, in units of S, is above zero. Packets
    1 to N/2 see CHOP = 0 and the rest CHOP = 1, and a one delivers mu - 1, a zero mu.
    A ratio outside 0 to 1 saturates the loop as it does the integrator: every decision
    is a one, or every one but the preset is a zero."""
    if cycles not in LENGTHS:
        raise ValueError(f"{cycles} cycles is not a conversion length {LENGTHS}")
    mu_chop0 = np.asarray(mu_chop0, dtype=float)
    mu_chop1 = np.broadcast_to(np.asarray(mu_chop1, dtype=float), mu_chop0.shape)
    if not (np.all(np.isfinite(mu_chop0)) and np.all(np.isfinite(mu_chop1))):
        raise ValueError("a delivered ratio is not finite")

    return decisions(mu_chop0, mu_chop1, cycles).sum(axis=0)


def decisions(mu_chop0, mu_chop1, cycles):
    """The bitstream behind conversion(), one row a decision."""
    mu_chop0 = np.asarray(mu_chop0, dtype=float)
    mu_chop1 = np.broadcast_to(np.asarray(mu_chop1, dtype=float), mu_chop0.shape)
    charge = np.zeros(mu_chop0.shape)
    bits = np.zeros((cycles,) + mu_chop0.shape, dtype=np.int64)
    for packet in range(1, cycles + 1):
        mu = mu_chop0 if packet <= cycles // 2 else mu_chop1
        bit = np.ones(mu_chop0.shape, dtype=np.int64) if packet == 1 else (charge > 0).astype(np.int64)
        bits[packet - 1] = bit
        charge += mu - bit
    return bits


def ideal_code(mu, cycles):
    """The code of a loop with no chop error, for checks: N mu within one count."""
    return conversion(mu, mu, cycles)
