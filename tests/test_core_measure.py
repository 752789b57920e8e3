import math

import pytest

from benchlib import control_block, netlist, run_deck

# VEA + alpha*dVBE is held at VREF, so mu = alpha*dVBE/VREF and a reading
# shift in C is a dVBE shift of PTAT volts per kelvin.
ALPHA = 12
VREF = 1.2
PTAT = 1.8e-4
TEMP = 40
LSB = 0.2                      # reading shift per trim word, C
JUMP = 0.1                     # extra shift from the jump word on, C
CURVE = 0.5                    # reading against supply, C/V^2
CORE = 3e-6                    # core supply current at word 0
CORE_CURVE = 0.05              # per V^2
NOMINAL = 1.8
SUPPLIES = [1.62 + 0.06 * k for k in range(7)]

# The bench steps the word and the supply with alter, so the model reads them back from
# the trim pins and the core supply rather than from parameters.
WORD = "v(word)"
SUPPLY = "v(vcore)"

SHIFTS = {
    "rising": WORD,
    "upper_reversed": f"({WORD} <= 32 ? {WORD} : 64 - {WORD})",
    "lower_reversed": f"({WORD} >= 32 ? {WORD} : 64 - {WORD})",
}


def other_root(end):
    return SUPPLIES[-1] if end == "low" else SUPPLIES[0]


def shape(end, supply):
    """A parabola that is zero at the nominal supply and steepest at one end of the sweep."""
    return (supply - NOMINAL) * (supply - other_root(end))


def shape_text(end):
    # scaled by the word, so that a sweep at another word than 32 reads differently
    return f"({SUPPLY} - {NOMINAL})*({SUPPLY} - {other_root(end)})*{WORD}/32"


def circuit(jump_word=10, jump=JUMP, lsb=LSB, shift="rising", ptat_sign=1, mu_end="low",
            core_end="high", vea_error="0", leave_out=(), stuck=None):
    bits = " + ".join(f"{2 ** k}*(v(trim{k}) > {SUPPLY}/2 ? 1 : 0)" for k in range(6))
    lines = [
        f".temp {TEMP}",
        ".option reltol=1e-6",
        f"Vcore vcore 0 {NOMINAL}",
        f"Vbias vbias 0 {NOMINAL}",
        f"Vint vint 0 {NOMINAL}",
        *[f"Vtrim{k} trim{k} 0 {NOMINAL if k == 5 else 0}" for k in range(6)],
        f"Bword word 0 V={bits}",
        f"Bshift shift 0 V={lsb}*{SHIFTS[shift]} + {jump}*({WORD} > {jump_word - 0.5} ? 1 : 0)",
        f"Bcore vcore 0 I={CORE}*(1 + {WORD}/32)*(1 + {CORE_CURVE}*{shape_text(core_end)})",
        "Btemp tnode 0 V=temper",
        f"Bdvbe dvbe 0 V={PTAT}*({TEMP + 273.15} + {ptat_sign}*(temper - {TEMP}) - v(shift)"
        f" + {CURVE}*{shape_text(mu_end)})",
        f"Bvea vea 0 V={VREF} - {ALPHA}*v(dvbe) + {vea_error}",
        f"Bveb veb 0 V={VREF} - {ALPHA - 1}*v(dvbe)",
    ]
    return netlist(lines, leave_out, stuck)


def measure(tmp_path, **options):
    return run_deck(tmp_path, circuit(**options), control_block("core.sp"))


def steepest(values):
    return max(abs(b - a) for a, b in zip(values, values[1:])) / 0.06


def expected(jump_word=10, jump=JUMP, mu_end="low", core_end="high"):
    kelvin = TEMP + 273.15
    thermal = 8.617333e-5 * kelvin
    readings = [CURVE * shape(mu_end, supply) for supply in SUPPLIES]
    cores = [2 * CORE * (1 + CORE_CURVE * shape(core_end, supply)) for supply in SUPPLIES]
    dvbes = [PTAT * CURVE * shape(mu_end, supply) for supply in SUPPLIES]
    shift32 = LSB * 32 + jump * (jump_word <= 32)
    return {
        "trim_down_c": shift32,
        "trim_up_c": LSB * 31 + jump * (jump_word > 32),
        "trim_step_c": max(LSB, abs(LSB + jump)),
        "supply_sensitivity_c_per_v": steepest(readings),
        "core_current_slope_pct_per_v": 100 * steepest(cores) / (sum(cores) / len(cores)),
        "current_ratio_slope_pct_per_v": 100 * steepest(dvbes) / thermal,
        "dvbe_mv": 1e3 * PTAT * (kelvin - shift32),
        "dvbe_ideal_mv": 1e3 * 8.617333e-5 * kelvin * math.log(8),
        "core_current_w0_ua": 1e6 * CORE,
        "core_current_w32_ua": 1e6 * CORE * 2,
        "core_current_w63_ua": 1e6 * CORE * (1 + 63 / 32),
    }


def check(figures, answers):
    for name, value in answers.items():
        assert figures.get(name) == pytest.approx(value, rel=1e-3), name


def test_known_figures(tmp_path):
    code, figures, log = measure(tmp_path)
    assert code == 0, log
    check(figures, expected())


def test_worst_cases_moved(tmp_path):
    # a backward jump late in the word range, and each supply slope at the other end
    options = dict(jump_word=50, jump=-0.5, mu_end="high", core_end="low")
    code, figures, log = measure(tmp_path, **options)
    assert code == 0, log
    check(figures, expected(**options))


# The last case keeps both trim readings positive, so only the sign of the
# temperature slope can stop it.
@pytest.mark.parametrize("options", [
    dict(shift="upper_reversed"),
    dict(shift="lower_reversed"),
    dict(ptat_sign=-1, lsb=-LSB, jump=-JUMP),
], ids=["trim_up", "trim_down", "temperature"])
def test_reversed_sign_fails(tmp_path, options):
    code, figures, log = measure(tmp_path, **options)
    assert code != 0, log
    assert not figures


FIRST_POINT = "no operating point at word 32"
ANY_POINT = "an operating point failed or is out of range"


@pytest.mark.parametrize("options, message", [
    (dict(leave_out=["Btemp"]), FIRST_POINT),
    (dict(leave_out=["Bvea"]), FIRST_POINT),
    (dict(leave_out=["Bveb"]), FIRST_POINT),
    (dict(leave_out=["Vcore"]), FIRST_POINT),
    (dict(leave_out=["Bcore"]), ANY_POINT),
    (dict(stuck=f"temper > {TEMP + 0.5}"), ANY_POINT),
    (dict(stuck=f"temper < {TEMP - 0.5}"), ANY_POINT),
    (dict(stuck=f"abs({WORD} - 40) < 0.5"), ANY_POINT),
    (dict(stuck=f"{SUPPLY} > 1.95"), ANY_POINT),
    (dict(vea_error=f"(abs({WORD} - 20) < 0.5 ? 0.6 : 0)"), ANY_POINT),
], ids=["temperature", "vea", "veb", "supply", "core_current", "hot", "cold", "word", "sweep",
        "vea_range"])
def test_missing_or_garbled_input_fails(tmp_path, options, message):
    code, figures, log = measure(tmp_path, **options)
    assert code != 0, log
    assert not figures
    assert message in log
