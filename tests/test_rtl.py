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


def run_switch(folder, cycles, **plusargs):
    """D, MODE and CLK125 of every CLK250 cycle of the switch testbench."""
    sources = [str(ROOT / "rtl" / name) for name in ("nh_prbs7.sv", "nh_ser20to10.sv", "nh_tx_data.sv")]
    sources.append(str(ROOT / "rtl" / "tb" / "nh_tx_data_switch_tb.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "nh_tx_data_switch_tb", "-o", "switch.vvp", *sources],
                   cwd=folder, check=True, timeout=120)
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", "switch.vvp", f"+cycles={cycles}", *arguments],
                            cwd=folder, capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0
    rows = []
    for number, line in enumerate((folder / "switch.txt").read_text().splitlines()):
        cycle, d_word, mode, clk125 = line.split()
        assert int(cycle) == number
        rows.append((int(d_word, 16), int(mode, 16), int(clk125)))
    assert len(rows) == cycles
    return rows


def sent_words(rows):
    """Words as D sends them, a low half in a cycle with CLK125 low and then its high half."""
    words = []
    for (low, _, clk125), (high, _, _) in zip(rows, rows[1:]):
        if clk125 == 0:
            words.append(high << 10 | low)
    return words


def test_prbs_enable_sends_seed_word_first(tmp_path):
    print("\nrunning nh_tx_data with user words of all ones, then PRBS_EN")
    rows = run_switch(tmp_path, 40, prbs_on=4)
    d_words = [d_word for d_word, _, _ in rows]
    print(f"D: {[f'{word:03x}' for word in d_words[:16]]}")
    first = next(index for index in range(LATENCY, len(d_words)) if d_words[index] != 0x3FF)
    print(f"first PRBS7 cycle {first}")
    assert d_words[first:first + 2] == [0x07F, 0x208]
    bits = replay.serial_bits(d_words[first:])
    assert bits == reference_prbs7(len(bits))


def test_prbs_restart_goes_on_where_it_stopped(tmp_path):
    print("\nrunning nh_tx_data with PRBS_EN on at word 4, off at 12 and on again at 16")
    rows = run_switch(tmp_path, 80, prbs_on=4, prbs_off=12, prbs_again=16)
    words = [word for word in sent_words(rows[LATENCY:]) if word != 0xFFFFF]
    print(f"PRBS words: {[f'{word:05x}' for word in words]}")
    bits = [(word >> index) & 1 for word in words for index in range(20)]
    assert len(words) >= 25
    assert bits == reference_prbs7(len(bits))


def test_mode_changes_with_low_half(tmp_path):
    print("\nrunning nh_tx_data with a new MODE_WORD at word 6")
    rows = run_switch(tmp_path, 40, prbs_on=4, mode_at=6)
    changes = [index for index in range(1, len(rows)) if rows[index][1] != rows[index - 1][1]]
    print(f"MODE changes in cycles {changes}")
    assert len(changes) == 1
    assert rows[changes[0]][1] == 0xAAA5A5
    assert rows[changes[0]][2] == 0, "MODE changed with a high half on D"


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
