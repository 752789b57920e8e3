import pytest

from benchlib import control_block, pwl, netlist, run_deck

# ramps and run lengths of the bench
FAST, SLOW = 1e-6, 100e-6
STOPS = {FAST: 40e-6, SLOW: 150e-6}
# final currents 1 % apart, inside the bench's 2 % match
FINALS = {FAST: 0.4e-6, SLOW: 0.404e-6}
EDGE = 1e-9
# the outage run: supply down at 30 us, back at 52 us, run to 112 us
DOWN, BACK, OUTAGE_STOP = 30e-6, 52e-6, 112e-6


def settling(ramp, delay, final=None, glitch=None, ripple=None):
    """Bias current that rises during the ramp and settles `delay` after its end.

    glitch is (start, width, relative height) after the ramp's end, and ripple
    (relative swing, half period) rings from the next whole half period until
    the run stops.
    """
    final = FINALS[ramp] if final is None else final
    settled = ramp + delay
    points = [(0, 0), (settled, 0.9 * final), (settled + EDGE, final)]
    if glitch:
        start, width, height = glitch
        points += [(ramp + start, final), (ramp + start + EDGE, final * (1 + height)),
                   (ramp + start + width, final * (1 + height)),
                   (ramp + start + width + EDGE, final)]
    if ripple:
        swing, half = ripple
        for step in range(int(points[-1][0] / half) + 1, round(STOPS[ramp] / half)):
            level = final * (1 + swing * (-1) ** step)
            points += [(step * half, points[-1][1]), (step * half + EDGE, level)]
    points.append((STOPS[ramp], points[-1][1]))
    return pwl([(time, value * 1e6) for time, value in points])


def outage(delay, final=None):
    """Bias current of the outage run, back within its band `delay` after the supply returns."""
    final = FINALS[FAST] if final is None else final
    points = [(0, 0), (FAST + 3e-6, 0.9 * FINALS[FAST]), (FAST + 3e-6 + EDGE, FINALS[FAST]),
              (DOWN, FINALS[FAST]), (DOWN + EDGE, 0)]
    if delay is not None:
        points += [(BACK + delay, 0.9 * final), (BACK + delay + EDGE, final)]
    points.append((OUTAGE_STOP, points[-1][1]))
    return pwl([(time, value * 1e6) for time, value in points])


def circuit(fast, slow, back, leave_out=(), stuck=None):
    lines = [
        ".param vsup=1.8 ramp=1u down=1 outage=20u edge=1u",
        ".param is_fast={ramp < 10u ? 1 : 0}",
        ".param is_outage={down < 0.5 ? 1 : 0}",
        f"Vfast fast 0 {fast}",
        f"Vslow slow 0 {slow}",
        f"Vback back 0 {back}",
        "Bload 0 load I=1e-6*({is_outage}*v(back) + (1 - {is_outage})*"
        "({is_fast}*v(fast) + (1 - {is_fast})*v(slow)))",
        "Viref load 0 0",
        "Rload load 0 1meg",
    ]
    return netlist(lines, leave_out, stuck)


def measure(tmp_path, fast, slow, back=None, **options):
    back = outage(1e-6) if back is None else back
    return run_deck(tmp_path, circuit(fast, slow, back, **options), control_block("bias.sp"))


@pytest.mark.parametrize("fast_delay, slow_delay", [(3e-6, 7e-6), (6e-6, 2e-6)])
def test_known_startup_times(tmp_path, fast_delay, slow_delay):
    code, figures, log = measure(tmp_path, settling(FAST, fast_delay), settling(SLOW, slow_delay))
    assert code == 0, log
    assert figures["startup_fast_ramp_us"] == pytest.approx(fast_delay * 1e6, abs=1e-3)
    assert figures["startup_slow_ramp_us"] == pytest.approx(slow_delay * 1e6, abs=1e-3)
    assert figures["startup_time_us"] == pytest.approx(max(fast_delay, slow_delay) * 1e6, abs=1e-3)
    assert figures["iref_ua"] == pytest.approx(FINALS[SLOW] * 1e6, rel=1e-3)


def test_settled_within_the_ramp_reads_zero(tmp_path):
    code, figures, log = measure(tmp_path, settling(FAST, 2e-6), settling(SLOW, -20e-6))
    assert code == 0, log
    assert figures["startup_slow_ramp_us"] == 0
    assert figures["startup_slow_ramp_raw_us"] == pytest.approx(-20, abs=1e-3)
    assert figures["startup_time_us"] == pytest.approx(2, abs=1e-3)


@pytest.mark.parametrize("height, expected_us", [(0.03, 15.5), (0.015, 2)])
def test_glitch_outside_the_band_counts(tmp_path, height, expected_us):
    # A 3 % glitch at 15 us leaves the 2 % band and sets the time; a 1.5 % one does not.
    fast = settling(FAST, 2e-6, glitch=(15e-6, 0.5e-6, height))
    code, figures, log = measure(tmp_path, fast, settling(SLOW, 4e-6))
    assert code == 0, log
    assert figures["startup_fast_ramp_us"] == pytest.approx(expected_us, abs=1e-3)
    assert figures["startup_time_us"] == pytest.approx(max(expected_us, 4), abs=1e-3)


def test_slow_ringing_reads_to_its_last_swing(tmp_path):
    # Both runs end on the low swing, 5 % under the peaks, which sets the final value.
    fast = settling(FAST, 2e-6, ripple=(0.05, 1e-6))
    slow = settling(SLOW, 4e-6, ripple=(0.05, 1e-6))
    code, figures, log = measure(tmp_path, fast, slow, outage(1e-6, final=0.95 * FINALS[FAST]))
    assert code == 0, log
    assert figures["startup_fast_ramp_us"] == pytest.approx(38, abs=1e-3)
    assert figures["startup_slow_ramp_us"] == pytest.approx(49, abs=1e-3)
    assert figures["startup_time_us"] == pytest.approx(49, abs=1e-3)
    assert figures["iref_ua"] == pytest.approx(0.95 * FINALS[SLOW] * 1e6, rel=1e-3)


@pytest.mark.parametrize("ringing", ["fast", "slow"])
def test_ringing_to_the_end_fails(tmp_path, ringing):
    ripple = {ringing: (0.05, 0.2e-6)}
    fast = settling(FAST, 2e-6, ripple=ripple.get("fast"))
    slow = settling(SLOW, 4e-6, ripple=ripple.get("slow"))
    code, figures, log = measure(tmp_path, fast, slow)
    assert code != 0, log
    assert "startup_time_us" not in figures
    assert "no settled current" in log


@pytest.mark.parametrize("slow_final", [0, 0.95 * FINALS[FAST]], ids=["stopped", "other_state"])
def test_different_final_state_fails(tmp_path, slow_final):
    slow = settling(SLOW, 4e-6, final=slow_final)
    code, figures, log = measure(tmp_path, settling(FAST, 2e-6), slow)
    assert code != 0, log
    assert "startup_time_us" not in figures
    assert "no running state" in log


@pytest.mark.parametrize("options", [
    dict(leave_out=["Viref"]),
    dict(stuck="time > 20u"),
    dict(stuck="{is_fast} == 0 && time > 120u"),
    dict(stuck="{is_outage} == 1 && time > 80u"),
], ids=["viref", "fast_run_stops", "slow_run_stops", "outage_run_stops"])
def test_missing_input_fails(tmp_path, options):
    code, figures, log = measure(tmp_path, settling(FAST, 2e-6), settling(SLOW, 4e-6), **options)
    assert code != 0, log
    assert "startup_time_us" not in figures
    assert "no complete run" in log


@pytest.mark.parametrize("delay", [2.5e-6, 17e-6])
def test_known_time_after_outage(tmp_path, delay):
    code, figures, log = measure(tmp_path, settling(FAST, 3e-6), settling(SLOW, 4e-6),
                                 outage(delay))
    assert code == 0, log
    assert figures["startup_after_outage_us"] == pytest.approx(delay * 1e6, abs=1e-3)
    assert figures["startup_after_outage_settled"] == 1
    assert figures["startup_time_us"] == pytest.approx(max(delay * 1e6, 4), abs=1e-3)


@pytest.mark.parametrize("back", [outage(None), outage(3e-6, final=0.95 * FINALS[FAST])],
                         ids=["stays_off", "other_state"])
def test_no_return_reads_to_the_end(tmp_path, back):
    # A bias that stays off, or comes back 5 % away from its running current, reads
    # the whole 60 us from the supply's return to the end of the run.
    code, figures, log = measure(tmp_path, settling(FAST, 3e-6), settling(SLOW, 4e-6), back)
    assert code == 0, log
    assert figures["startup_after_outage_us"] == pytest.approx(60, abs=0.1)
    assert figures["startup_after_outage_settled"] == 0
    assert figures["startup_time_us"] == pytest.approx(60, abs=0.1)
