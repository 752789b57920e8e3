import numpy as np
import pytest

from model.simulate import (SimulationError, Point, bits, check_plots, delivered_ratios, read_columns,
                            read_op, part_circuit)

PERIOD = 1e-6


def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def test_operating_point_is_read(tmp_path):
    path = write(tmp_path / "op.txt", "v(vea) v(veb) i(vcore)", [[0.0, 0.62, 0.676, -4e-6]])
    op = read_op(path, Point(35.0))
    assert op.dvbe == pytest.approx(0.056)
    assert op.core_current == pytest.approx(4e-6)


def test_missing_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_op(tmp_path / "none.txt", Point(35.0))


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(vea) v(veb) i(vcore)\n0 0.62 oops -4e-6\n")
    with pytest.raises(SimulationError):
        read_op(path, Point(35.0))
    path.write_text("v(vea) v(veb) i(vcore)\n0 0.62 nan -4e-6\n")
    with pytest.raises(SimulationError):
        read_op(path, Point(35.0))
    path.write_text("v(vea) v(veb) i(vcore)\n0 0.62 0.67\n")
    with pytest.raises(SimulationError):
        read_columns(path, 3)


def test_operating_point_out_of_range_fails(tmp_path):
    # VEB below VEA: a swapped pair or a dead core
    path = write(tmp_path / "op.txt", "v(vea) v(veb) i(vcore)", [[0.0, 0.62, 0.60, -4e-6]])
    with pytest.raises(SimulationError):
        read_op(path, Point(35.0))


def test_a_failed_analysis_is_caught():
    log = "op t0 op1\nop t35 op1\n"
    with pytest.raises(SimulationError):
        check_plots(log, [("op", "t0"), ("op", "t35")])
    with pytest.raises(SimulationError):
        check_plots("op t0 op1\n", [("op", "t0"), ("tran", "t0")])
    with pytest.raises(SimulationError):
        check_plots("tran t0 tran1\ntran t35 const\n", [("tran", "t0"), ("tran", "t35")])
    check_plots("op t0 op1\ntran t0 tran1\ntran t35 tran1b\n", [("op", "t0"), ("tran", "t0"), ("tran", "t35")])


def test_words_are_bits_lowest_first():
    assert bits(32) == [0, 0, 0, 0, 0, 1]
    assert bits(5) == [1, 0, 1, 0, 0, 0]
    with pytest.raises(ValueError):
        bits(64)


def synthetic_run(mu_first, mu_second, vea=0.6, dvbe=0.05, alpha=12, cint=8, half=3, vdd=1.8):
    """Waveforms of an ideal integrator fed the first-order stream, with packets whose ratio
    is mu in each chop state. The residue is the integrated charge in units of VREF Cu."""
    vref = vea + alpha * dvbe
    step = 1e-9
    time = np.arange(0, (2 * half + 1.05) * PERIOD, step)
    cycle = np.floor(time / PERIOD).astype(int)
    in_cycle = time - cycle * PERIOD
    ph2 = np.where(in_cycle >= 0.5 * PERIOD, vdd, 0.0)
    decisions = [1] + [1, 0, 1, 0, 1, 0, 1, 0][:2 * half]
    bs = np.array([vdd * decisions[min(k, len(decisions) - 1)] for k in cycle])
    chop = np.where(time >= (half + 1) * PERIOD + 100e-9, vdd, 0.0)
    # charge after PH2 of cycle k: sum over packets 1..k of (mu - bit) in units of VREF Cu
    charge = np.zeros(2 * half + 2)
    for k in range(1, 2 * half + 1):
        mu = mu_first if k <= half else mu_second
        charge[k] = charge[k - 1] + mu - decisions[k]
    settled = np.where(in_cycle >= 0.75 * PERIOD, cycle, cycle - 1).clip(0)
    summing = np.full_like(time, 0.3) + np.where(chop > 0, 2e-3, -2e-3)
    # the integrator's output moves down as charge goes in, the step of SUM rides on both
    out = summing - charge[settled] * vref / cint
    return delivered_ratios(time, np.full_like(time, vea), np.full_like(time, vea + dvbe), summing, out,
                            ph2, bs, chop, vdd, alpha, half)


def test_delivered_ratios_read_each_chop_state():
    mu_dc, mu_chop, offset, swing = synthetic_run(0.47, 0.49)
    assert mu_dc == pytest.approx(12 * 0.05 / 1.2)
    assert mu_chop[0] == pytest.approx(0.47, abs=1e-9)
    assert mu_chop[1] == pytest.approx(0.49, abs=1e-9)
    assert offset == pytest.approx(2e-3)


def test_delivered_ratios_refuse_a_chop_that_never_turns():
    mu_dc, mu_chop, offset, swing = synthetic_run(0.5, 0.5)
    with pytest.raises(SimulationError):
        time = np.arange(0, 7.05e-6, 1e-9)
        flat = np.zeros_like(time)
        ph2 = np.where((time % PERIOD) >= 0.5 * PERIOD, 1.8, 0.0)
        delivered_ratios(time, flat + 0.6, flat + 0.65, flat + 0.3, flat + 0.3, ph2, flat, flat, 1.8)


def test_the_circuit_text_is_the_same_for_every_run():
    assert part_circuit("h.spice", "n.spice") == part_circuit("h.spice", "n.spice")


def raw_text(vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: * synthetic", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for p in range(points):
        for k, name in enumerate(names):
            lines.append((f" {p}" if k == 0 else "") + f"\t{vectors[name][p]:.15e}")
    return "\n".join(lines) + "\n"


def noise_case(tmp_path, scale_total=1.0):
    frequency = np.array([1.0, 10.0, 100.0])
    ota = np.array([3e-6, 1e-6, 4e-7])
    resistor = np.array([2e-7, 2e-7, 2e-7])
    pnp = np.array([5e-7, 5e-7, 5e-7])
    total = np.sqrt(ota ** 2 + resistor ** 2 + pnp ** 2) * scale_total
    vectors = {
        "frequency": frequency,
        "inoise_spectrum": total,
        "onoise_spectrum": total,
        "onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8": ota,
        "onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8.1overf": ota * 0.9,
        "onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8.id": ota * 0.4,
        "onoise_r.xbias.xrdegen.rbody": resistor,
        "onoise_r.xbias.xrdegen.rbody_thermal": resistor,
        "onoise_q.xcore.x43.qsky130_fd_pr__pnp_05v5_w3p40l3p40": pnp,
        "onoise_q.xcore.x43.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic": pnp,
    }
    (tmp_path / "noise_case.raw").write_text(raw_text(vectors))
    (tmp_path / "noise_case_total.txt").write_text("onoise_total\n0 1e-5\n")
    return ota, resistor, pnp


def test_noise_sources_leave_out_their_parts(tmp_path):
    from model.simulate import read_noise
    ota, resistor, pnp = noise_case(tmp_path)
    run = read_noise(tmp_path, "case")
    assert sorted(run.sources) == ["xbias.xrdegen.rbody", "xcore.x43.qsky130_fd_pr__pnp_05v5_w3p40l3p40",
                                   "xota.xm1.msky130_fd_pr__pfet_01v8"]
    assert run.share("xota.") == pytest.approx(ota ** 2)
    with pytest.raises(SimulationError):
        run.share("xcmp.")


def test_noise_sources_that_do_not_add_up_fail(tmp_path):
    from model.simulate import read_noise
    noise_case(tmp_path, scale_total=1.5)
    with pytest.raises(SimulationError):
        read_noise(tmp_path, "case")


def test_truncated_noise_file_fails(tmp_path):
    from model.simulate import read_noise
    noise_case(tmp_path)
    text = (tmp_path / "noise_case.raw").read_text().splitlines()
    (tmp_path / "noise_case.raw").write_text("\n".join(text[:-4]) + "\n")
    with pytest.raises(SimulationError):
        read_noise(tmp_path, "case")


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    from model.simulate import simulate_words
    (tmp_path / "header.spice").write_text(".lib nokit.lib tt\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    with pytest.raises(SimulationError):
        simulate_words(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", [Point(27.0)])


def test_each_chop_state_reads_both_branches():
    from model.simulate import HALF, charge_stream
    stream = charge_stream()
    assert set(stream[2:HALF + 1]) == {0, 1}
    assert set(stream[HALF + 2:2 * HALF + 1]) == {0, 1}
    # two cycles a state read one packet each, both of the dVBE branch
    with pytest.raises(SimulationError):
        charge_stream(2)


def test_dc_circuit_is_the_loop_cut_after_the_integrator():
    def instances(text):
        return [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    loop = instances(part_circuit("h.spice", "n.spice"))
    dc = instances(part_circuit("h.spice", "n.spice", loop=False))
    assert loop[:len(dc)] == dc and dc[-1] == "Xint"
    assert loop[len(dc):] == ["Xota", "Xcmp"]


def test_a_charge_run_of_another_part_fails():
    from model.simulate import ChargeRun, OperatingPoint, same_part
    point = Point(35.0)
    op = OperatingPoint(point, vea=0.62, veb=0.676, core_current=4e-6)
    same_part({point: op}, {point: ChargeRun(point, op.ratio + 1e-7, (0.5, 0.5), 0.0, 0.2)})
    with pytest.raises(SimulationError):
        same_part({point: op}, {point: ChargeRun(point, op.ratio + 1e-3, (0.5, 0.5), 0.0, 0.2)})


def test_runs_need_signoffs_start_up_file(tmp_path, monkeypatch):
    from model.simulate import start_up_file
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(SimulationError):
        start_up_file()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(SimulationError):
        start_up_file()
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert "ngbehavior=hsa" in start_up_file()
