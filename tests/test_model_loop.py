import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.loop import conversion


def reference_loop(mu_first, mu_second, cycles):
    """The counter's sequence written out plainly: preset one, then one while the charge is above zero."""
    charge, ones = 0.0, 0
    for packet in range(1, cycles + 1):
        mu = mu_first if packet <= cycles // 2 else mu_second
        bit = 1 if packet == 1 or charge > 0 else 0
        ones += bit
        charge += mu - bit
    return ones


def test_code_of_a_half():
    # ones alternate from the preset: 1 0 1 0 ...
    assert conversion(0.5, 0.5, 128) == 64


def test_code_of_a_quarter_and_of_its_complement():
    assert conversion(0.25, 0.25, 128) == 32
    assert conversion(0.75, 0.75, 128) == 96


def test_code_tracks_mu_within_one_count_at_every_length():
    mu = np.linspace(0.41, 0.61, 37)
    for cycles in (128, 512, 2048, 8192):
        codes = conversion(mu, mu, cycles)
        assert np.all(np.abs(codes - cycles * mu) <= 1.0)


def test_chop_states_each_count_for_half_the_conversion():
    # a split of +-0.01 between the halves cancels in the code
    codes = conversion(np.array([0.49, 0.51]), np.array([0.51, 0.49]), 8192)
    assert np.all(np.abs(codes - 4096) <= 1)
    # a shift in the second half alone moves the code by half of it
    assert conversion(0.5, 0.52, 8192) == pytest.approx(8192 * 0.51, abs=1)


def test_vector_matches_the_plain_sequence():
    rng = np.random.default_rng(3)
    first = rng.uniform(0.4, 0.6, 25)
    second = first + rng.uniform(-0.01, 0.01, 25)
    codes = conversion(first, second, 512)
    assert list(codes) == [reference_loop(a, b, 512) for a, b in zip(first, second)]


def test_refuses_other_lengths_and_ratios():
    with pytest.raises(ValueError):
        conversion(0.5, 0.5, 1000)
    with pytest.raises(ValueError):
        conversion(float("nan"), 0.5, 128)


def test_ratio_beyond_the_ends_saturates():
    assert conversion(1.2, 1.3, 128) == 128
    assert conversion(-0.1, -0.2, 128) == 1


BENCH = """
`timescale 1ns / 1ps
module bench;
    logic clk = 0, rst_n = 1, bs = 0;
    logic [1:0] length = 2'd3;
    logic rst, chop, done;
    logic [13:0] code;
    logic bits [0:127];
    integer k, chop_after = -1;
    control dut (.clk(clk), .rst_n(rst_n), .bs(bs), .length(length), .rst(rst), .chop(chop),
                 .code(code), .done(done));
    initial begin
        $readmemb("bits.txt", bits);
        #2 rst_n = 0;
        #3 rst_n = 1;
        for (k = 0; k < 128; k = k + 1) begin
            bs = bits[k];
            #500 clk = 1;
            #500 clk = 0;
            #1 if (chop && chop_after < 0) chop_after = k + 1;
        end
        bs = 0;
        #500 clk = 1;
        #1 $display("code %0d chop_after %0d done %0d", code, chop_after, done);
        $finish;
    end
endmodule
"""


def test_counter_counts_the_model_bitstream(tmp_path):
    # the RTL counts the preset decision and N - 1 more, and turns CHOP after decision N/2
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is needed for this test"
    from model.loop import decisions
    bits = decisions(0.3, 0.37, 128)
    (tmp_path / "bits.txt").write_text("\n".join(str(int(b)) for b in bits) + "\n")
    (tmp_path / "bench.sv").write_text(BENCH)
    rtl = Path(__file__).resolve().parents[1] / "rtl" / "control.sv"
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.sv"), str(rtl)],
                   check=True, cwd=tmp_path)
    out = subprocess.run(["vvp", str(tmp_path / "bench.vvp")], check=True, cwd=tmp_path,
                         capture_output=True, text=True).stdout
    words = out.split()
    assert words[words.index("code") + 1] == str(int(bits.sum()))
    assert conversion(0.3, 0.37, 128) == int(bits.sum())
    assert words[words.index("chop_after") + 1] == "64"
    assert words[words.index("done") + 1] == "1"
