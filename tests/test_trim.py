import math
from dataclasses import replace

import numpy as np
import pytest

from trim import ArraySteps, Insertion, load_steps, single_point, two_point
from trim import characterize

STEPS = load_steps()
CYCLES = 8192
ALPHA = 12.0
KELVIN = 273.15


# synthetic part

def sum_nominal(word, temperature):
    """S = VBE + alpha dVBE of the nominal part, from the committed table at 25 C or 60 C."""
    mu = {25.0: STEPS.mu_25, 60.0: STEPS.mu_60}[temperature][word]
    return ALPHA * dvbe(temperature) / mu


def dvbe(temperature):
    return 8.617333262e-5 * (temperature + KELVIN) * math.log(8)


def part_mu(word, temperature, ptat_mv, offset_mv=0.0):
    """mu of a part whose VBE carries a PTAT error (ptat_mv at 25 C) and a constant offset."""
    error = (ptat_mv * (temperature + KELVIN) / (25 + KELVIN) + offset_mv) * 1e-3
    return ALPHA * dvbe(temperature) / (sum_nominal(word, temperature) + error)


def ptat_nulled_by(word):
    """PTAT error of VBE at 25 C, in mV, that the given word cancels on average over 25 C and 60 C."""
    shift = [sum_nominal(word, temperature) - sum_nominal(32, temperature) for temperature in (25.0, 60.0)]
    scale = [(temperature + KELVIN) / (25 + KELVIN) for temperature in (25.0, 60.0)]
    return -sum(shift) / sum(scale) * 1e3


def read(temperature, ptat_mv, offset_mv=0.0, gain=1.0, code_offset=0.0, believed=None):
    mu = gain * part_mu(32, temperature, ptat_mv, offset_mv) + code_offset
    believed = temperature if believed is None else believed
    return Insertion(code=int(round(CYCLES * mu)), cycles=CYCLES, temperature_c=believed)


def line(word, ptat_mv, offset_mv):
    mu_25 = part_mu(word, 25.0, ptat_mv, offset_mv)
    mu_60 = part_mu(word, 60.0, ptat_mv, offset_mv)
    a = 35 / (mu_60 - mu_25)
    return a, 25 - a * mu_25


# two-point trim

@pytest.mark.parametrize("word", [20, 45, 4, 61])
def test_two_point_recovers_word_and_line(word):
    ptat = ptat_nulled_by(word)
    trim = two_point(read(25.0, ptat), read(60.0, ptat), STEPS)

    assert trim.word == word
    assert not trim.clamped
    # half a count of either read is about 0.15 mV of S
    assert trim.vbe_error_mv == pytest.approx(ptat, abs=0.3)
    a, b = line(word, ptat, 0.0)
    assert trim.a == pytest.approx(a, rel=3e-3)
    for temperature in (25.0, 60.0):
        assert trim.a * part_mu(word, temperature, ptat) + trim.b == pytest.approx(temperature, abs=0.05)


def test_vbe_error_sign_follows_part():
    # Words above 32 raise the unit current and VBE, so they null a negative error.
    assert ptat_nulled_by(45) < -2
    assert ptat_nulled_by(20) > 2


@pytest.mark.parametrize("ptat, word", [(30.0, 0), (-30.0, 63)])
def test_two_point_clamps_beyond_array(ptat, word):
    trim = two_point(read(25.0, ptat), read(60.0, ptat), STEPS)
    assert trim.word == word
    assert trim.clamped
    assert trim.vbe_error_mv == pytest.approx(ptat, abs=0.3)


def test_two_point_either_order():
    ptat = ptat_nulled_by(45)
    first, second = read(25.0, ptat), read(60.0, ptat)
    assert two_point(second, first, STEPS) == two_point(first, second, STEPS)

    clamped = two_point(read(60.0, 30.0), read(25.0, 30.0), STEPS)
    assert clamped == two_point(read(25.0, 30.0), read(60.0, 30.0), STEPS)


def test_two_point_word_holds_against_one_count():
    ptat = ptat_nulled_by(32)
    nominal = two_point(read(25.0, ptat), read(60.0, ptat), STEPS)
    shifted = two_point(Insertion(read(25.0, ptat).code + 1, CYCLES, 25.0), read(60.0, ptat), STEPS)
    assert abs(shifted.word - nominal.word) <= 1


def test_two_point_line_absorbs_read_gain_and_offset():
    gain, code_offset = 1.004, -0.0015
    trim = two_point(read(25.0, 0.0, gain=gain, code_offset=code_offset),
                     read(60.0, 0.0, gain=gain, code_offset=code_offset), STEPS)
    for temperature in (25.0, 60.0):
        mu = gain * part_mu(trim.word, temperature, 0.0) + code_offset
        assert trim.a * mu + trim.b == pytest.approx(temperature, abs=0.05)


# single-point trim

@pytest.mark.parametrize("word", [10, 32, 50])
def test_single_point_recovers_word(word):
    ptat = -(sum_nominal(word, 25.0) - sum_nominal(32, 25.0)) * 1e3
    trim = single_point(read(25.0, ptat), STEPS)
    assert trim.word == word
    assert not trim.clamped
    assert trim.vbe_error_mv == pytest.approx(ptat, abs=0.2)
    a = 35 / (STEPS.mu_60[32] - STEPS.mu_25[32])
    assert trim.a == pytest.approx(a, rel=1e-9)
    assert trim.b == pytest.approx(25 - a * STEPS.mu_25[32], abs=1e-9)


@pytest.mark.parametrize("ptat, word", [(40.0, 0), (-40.0, 63)])
def test_single_point_clamps_beyond_array(ptat, word):
    trim = single_point(read(25.0, ptat), STEPS)
    assert (trim.word, trim.clamped) == (word, True)
    assert trim.vbe_error_mv == pytest.approx(ptat, abs=0.3)


# bad inputs

GOOD = Insertion(code=4136, cycles=CYCLES, temperature_c=25.0)
HOT = Insertion(code=4603, cycles=CYCLES, temperature_c=60.0)


@pytest.mark.parametrize("change", [
    dict(code=-1),
    dict(code=CYCLES + 1),
    dict(code=0),
    dict(code=4136.5),
    dict(cycles=128, code=129),
    dict(cycles=1000, code=500),
    dict(temperature_c=float("nan")),
])
def test_bad_insertion_raises(change):
    with pytest.raises(ValueError):
        two_point(replace(GOOD, **change), HOT, STEPS)
    with pytest.raises(ValueError):
        two_point(GOOD, replace(HOT, **change), STEPS)
    with pytest.raises(ValueError):
        single_point(replace(GOOD, **change), STEPS)


def test_equal_temperatures_raise():
    with pytest.raises(ValueError, match="both insertions"):
        two_point(GOOD, replace(HOT, temperature_c=25.0), STEPS)


@pytest.mark.parametrize("bad", [
    replace(STEPS, nominal_word=64),
    replace(STEPS, nominal_word=-1),
    replace(STEPS, mu_25=STEPS.mu_25[:63]),
    replace(STEPS, mu_60=STEPS.mu_60 + (0.5,)),
    replace(STEPS, mu_60=STEPS.mu_60[:10] + (float("nan"),) + STEPS.mu_60[11:]),
    replace(STEPS, mu_25=STEPS.mu_25[:5] + (float("inf"),) + STEPS.mu_25[6:]),
])
def test_bad_steps_raise(bad):
    with pytest.raises(ValueError):
        two_point(GOOD, HOT, bad)
    with pytest.raises(ValueError):
        single_point(GOOD, bad)


# production's table

def test_table_names_its_generator():
    text = (characterize.TABLE).read_text().splitlines()[0]
    assert text.startswith("# generated by trim/characterize.py from build/extracted/core.spice")


def test_table_mu_falls_with_word_and_rises_with_temperature():
    assert np.all(np.diff(STEPS.mu_25) < 0)
    assert np.all(np.diff(STEPS.mu_60) < 0)
    assert np.all(np.asarray(STEPS.mu_60) > np.asarray(STEPS.mu_25))


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: lines[:-1],
    lambda lines: lines[:5] + [lines[5].replace(",", ";")] + lines[6:],
    lambda lines: lines[:5] + [lines[6]] + lines[6:],
    lambda lines: lines[:9] + ["8,0.5,nan"] + lines[10:],
])
def test_garbled_table_fails(tmp_path, change):
    lines = characterize.TABLE.read_text().splitlines()
    path = tmp_path / "steps.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(ValueError):
        load_steps(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_steps(tmp_path / "none.csv")


# generator log

def log_for(steps, extra=None):
    lines = []
    for temperature, values in ((25, steps.mu_25), (60, steps.mu_60)):
        for word, mu in enumerate(values):
            if extra and extra[0] == (temperature, word):
                lines.append(extra[1])
            vbe = 0.6
            # mu = alpha dVBE / (VBE + alpha dVBE) solved for dVBE
            delta = mu * vbe / (ALPHA * (1 - mu))
            lines += [f"point {temperature} {word}", f"v(vea) = {vbe:.12e}", f"v(veb) = {vbe + delta:.12e}"]
    return "\n".join(lines) + "\n"


def test_log_parses_back():
    steps = characterize.parse(log_for(STEPS))
    assert steps.mu_25 == pytest.approx(STEPS.mu_25, abs=1e-10)
    assert steps.mu_60 == pytest.approx(STEPS.mu_60, abs=1e-10)


def test_log_with_failed_op_fails():
    with pytest.raises(ValueError, match="did not converge"):
        characterize.parse(log_for(STEPS, ((60, 10), "Note: Transient op started")))


def test_log_missing_point_fails():
    text = log_for(STEPS).replace("point 60 33\n", "")
    with pytest.raises(ValueError):
        characterize.parse(text)


def test_log_with_false_point_fails():
    mu_60 = list(STEPS.mu_60)
    mu_60[10] += 0.025
    with pytest.raises(ValueError, match="bends"):
        characterize.parse(log_for(ArraySteps(STEPS.mu_25, tuple(mu_60))))
