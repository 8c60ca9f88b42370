"""Data-path RTL checks"""
import os
import pathlib
import subprocess

import pytest

from nuthatch import replay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LATENCY = 3
NO_LATCH_AND_ALL_RESET = "t:$_DLATCH* t:$_SR_* t:$_DFF_?_ t:$_DFFE_??_ t:$_ALDFF*"


def reference_prbs7(count):
    """PRBS7 from a 7-bit Fibonacci register with taps 7 and 6, seed all ones."""
    state = 0x7F
    bits = []
    for _ in range(count):
        bits.append(state >> 6 & 1)
        state = (state << 1 | ((state >> 6) ^ (state >> 5)) & 1) & 0x7F
    return bits


@pytest.fixture(scope="module")
def prbs_run(tmp_path_factory):
    print("\nrunning nh_tx_data for 40 cycles with PRBS_EN high")
    return replay.run_rtl(tmp_path_factory.mktemp("prbs"), 40)


def test_reset_holds_line_low(prbs_run):
    print(f"first cycles after reset: {prbs_run[:LATENCY + 1]}")
    assert prbs_run[:LATENCY] == [0] * LATENCY
    assert prbs_run[LATENCY] != 0


def test_prbs7_matches_reference(prbs_run):
    bits = replay.serial_bits(prbs_run)[LATENCY * replay.WIDTH:]
    assert len(bits) >= 254
    print(f"comparing {len(bits)} bits with the reference register")
    assert bits == reference_prbs7(len(bits))
    assert replay.prbs7(len(bits)) == bits
    assert replay.check_prbs(replay.serial_bits(prbs_run)) == LATENCY * replay.WIDTH


def test_prbs7_period(prbs_run):
    bits = replay.serial_bits(prbs_run)[LATENCY * replay.WIDTH:]
    print(f"checking period 127 over {len(bits)} bits")
    assert all(bits[n] == bits[n + 127] for n in range(len(bits) - 127))
    assert sum(bits[:127]) == 64
    assert bits[:7] == [1] * 7 and 1 in bits[7:127] and 0 in bits[7:127]


def test_word_order(tmp_path):
    words = [0xABCDE, 0x12345]
    print("\nrunning nh_tx_data with two user words")
    d_words = replay.run_rtl(tmp_path, 8, words=words)
    print(f"D after reset: {[f'{word:03x}' for word in d_words]}")
    assert d_words[LATENCY:LATENCY + 5] == [0x0DE, 0x2AF, 0x345, 0x048, 0x0DE]
    bits = replay.serial_bits(d_words[LATENCY:LATENCY + 4])
    assert bits == [(word >> i) & 1 for word in words for i in range(20)]


def test_synthesis_has_no_latch(tmp_path):
    sources = " ".join(str(ROOT / "rtl" / name)
                       for name in ("nh_prbs7.sv", "nh_ser20to10.sv", "nh_tx_data.sv"))
    script = (f"read_slang {sources}; synth -top nh_tx_data; "
              f"check -assert; tee -o {tmp_path / 'stat.txt'} stat; "
              f"select -assert-none {NO_LATCH_AND_ALL_RESET}")
    print("\nsynthesising nh_tx_data with Yosys")

    # Keep TMPDIR short because abc hangs under a long one
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            env=env, timeout=300)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0, "latch or flop without reset after synthesis"
    stat = (tmp_path / "stat.txt").read_text()
    assert "$_DFF" in stat
